* iris_rx: differential receiver from a current-mode pair near vdd to CMOS
* Y follows PADP while the pair is complementary.

.subckt iris_rx PADP PADN IB Y VDD VSS

* tail currents, 200 uA each from the 100 uA reference
XMref IB IB VSS VSS sg13_lv_nmos w=2u l=0.5u
XMt1 t1 IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMt2 t2 IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* first stage: NMOS pair on the pads, rppd loads
XM1 o1n PADP t1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM2 o1p PADN t1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XR1 VDD o1n VSS rppd w=1u l=10u b=0
XR2 VDD o1p VSS rppd w=1u l=10u b=0

* second stage: NMOS pair into a PMOS mirror, to one side
XM3 d3 o1p t2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM4 o2 o1n t2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM5 d3 d3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XM6 o2 d3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2

* inverters to CMOS
XM7 o3 o2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XM8 o3 o2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XM9 Y o3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM10 Y o3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

.ends iris_rx
