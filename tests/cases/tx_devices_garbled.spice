* tx_devices_garbled: a subcircuit that is never closed

.subckt iris_tx A EN IB PADP PADN VDD VSS IOVDD
XM1 PADP A VSS VSS sg13_lv_nmos w=1u l=0.13u
