* tx_devices: 7 devices through a nested subcircuit, and 4 plain elements

.subckt tx_leg D G S B
XM1 D G mid B sg13_lv_nmos w=1u l=0.13u
XM2 mid G S B sg13_lv_nmos w=1u l=0.13u
R1 D mid 10
.ends tx_leg

.subckt iris_tx A EN IB PADP PADN VDD VSS IOVDD
X1 PADP A tail VSS tx_leg
X2 PADN EN tail VSS tx_leg
XRc IOVDD cg VSS rhigh w=0.5u l=10u b=0
M3 tail IB VSS VSS plain_nmos w=1u l=1u
D1 VSS PADP plain_diode
C1 PADP VSS 1f
C2 PADN VSS 1f
.ends iris_tx
