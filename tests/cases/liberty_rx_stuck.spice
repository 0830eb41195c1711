* iris_rx stand-in whose output never switches: Y stays at VSS
.subckt iris_rx PADP PADN IB Y VDD VSS
CP PADP VSS 20f
CN PADN VSS 20f
RB IB VSS 5k
RY Y VSS 10k
.ends iris_rx
