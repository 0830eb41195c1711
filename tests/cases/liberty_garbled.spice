* iris_tx whose switch line ends inside a brace, which the characteriser must refuse
.subckt iris_tx A EN IB PADP PADN VDD VSS IOVDD
XM1 PADN A VSS VSS sg13_lv_nmos w={80u l=0.13u
.ends iris_tx
