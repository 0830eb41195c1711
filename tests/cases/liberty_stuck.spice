* iris_tx stand-in whose pads never switch: both stay at the far end's level
.subckt iris_tx A EN IB PADP PADN VDD VSS IOVDD
CA A VSS 5f
CE EN VSS 5f
RB IB VSS 5k
RP PADP VDD 10k
RN PADN VDD 10k
.ends iris_tx
