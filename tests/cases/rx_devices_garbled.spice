* rx_devices_garbled: a subcircuit that is never closed

.subckt iris_rx PADP PADN IB Y VDD VSS
XM1 o1n PADP t1 VSS sg13_lv_nmos w=1u l=0.13u
