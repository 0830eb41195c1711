* iris_rx stand-in whose output follows PADN, a receiver with its pads crossed inside
.subckt iris_rx PADP PADN IB Y VDD VSS
CP PADP VSS 20f
CN PADN VSS 20f
RB IB VSS 5k
BY ideal VSS V = 0.6 * (1 + tanh(50 * (V(PADN) - V(PADP))))
RY ideal Y 1k
CY Y VSS 20f
.ends iris_rx
