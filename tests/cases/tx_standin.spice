* tx_standin: ideal iris_tx for the tx bench without the kit

* The input reaches the current switch through a 100 ps line. The 4 mA tail is steered in
* proportion to the delayed input and scaled by EN, so it is off with EN low and takes no
* current from the pad's own voltage. The bench's figures are then: swing 4 mA * 50 ohm,
* tail 4 mA, pad capacitance 150 fF on PADP and 160 fF on PADN, and
* (1.2 V * 4 mA + 1.2^2/12k + 3.3^2/33k + 1.2 V * 0.1 mA) / 2 Gb/s = 2.685 pJ a bit.
.subckt iris_tx A EN IB PADP PADN VDD VSS IOVDD
ein ain VSS A VSS 1
tdelay ain VSS ad VSS z0=50 td=100p
rdelay ad VSS 50
bp PADP VSS i=4m*v(EN,VSS)/v(VDD,VSS)*(1-v(ad,VSS)/v(VDD,VSS))
bn PADN VSS i=4m*v(EN,VSS)/v(VDD,VSS)*v(ad,VSS)/v(VDD,VSS)
cp PADP VSS 150f
cn PADN VSS 160f
rvdd VDD VSS 12k
riovdd IOVDD VSS 33k
rib IB VSS 1k
.ends iris_tx
