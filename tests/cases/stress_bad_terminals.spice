* Written by hand for the overstress tests: the nested cells with XM2 given three nodes
* each pair cell has its own inner net "mid", and the top cell has one too

.subckt stress_nest_pair top gate bot
XM1 top gate__1 mid bot sg13_lv_nmos w=1u l=0.13u ng=1
XM2 mid gate bot sg13_lv_pmos w=1u l=0.13u ng=1
R1 gate gate__1 20
C1 mid 0 1.5f
Vmid mid bot 0.7
.ends stress_nest_pair

.subckt stress_nest_top vdd ga gb vss
x1 vdd ga mid stress_nest_pair
x2 mid gb vss stress_nest_pair
Vmid mid vss 1.6
.ends stress_nest_top
