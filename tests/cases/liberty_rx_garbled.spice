* iris_rx whose second-stage line ends inside a brace, which the characteriser must refuse
.subckt iris_rx PADP PADN IB Y VDD VSS
XM1 o1n PADP t1 VSS sg13_lv_nmos w={8u l=0.13u ng=2
.ends iris_rx
