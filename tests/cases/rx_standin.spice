* rx_standin: an ideal iris_rx for the bench, without the kit

* Y switches where the pins' difference crosses the offset standin_offset, a parameter that the
* deck must set, and settles through 1 kohm and 100 fF. With no offset it crosses vdd/2 69.3 ps
* (100 ps * ln 2) after the pins cross. 300 uA from VDD, and IB sits on 5 kohm.
.subckt iris_rx PADP PADN IB Y VDD VSS
bswitch s VSS v = v(VDD) / 2 * (1 + tanh((v(PADP) - v(PADN) - standin_offset) * 2000))
rout s Y 1k
cout Y VSS 100f
isupply VDD VSS 300u
rbias IB VSS 5k
.ends iris_rx
