* rx_devices: 6 devices through a subcircuit used twice, and 3 plain elements

.subckt rx_pair INP INN OUTP OUTN TAIL B
XM1 OUTN INP TAIL B sg13_lv_nmos w=1u l=0.13u
XM2 OUTP INN TAIL B sg13_lv_nmos w=1u l=0.13u
R1 OUTP OUTN 1meg
.ends rx_pair

.subckt iris_rx PADP PADN IB Y VDD VSS
X1 PADP PADN o1p o1n t1 VSS rx_pair
X2 o1p o1n Y o2n t2 VSS rx_pair
XR1 VDD o1p VSS rppd w=1u l=10u b=0
M3 t1 IB VSS VSS plain_nmos w=1u l=1u
C1 Y VSS 1f
.ends iris_rx
