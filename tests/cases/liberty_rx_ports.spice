* iris_rx with its pads in the wrong order, which would turn Y over
.subckt iris_rx PADN PADP IB Y VDD VSS
CP PADP VSS 20f
CN PADN VSS 20f
RB IB VSS 5k
RY Y VSS 10k
.ends iris_rx
