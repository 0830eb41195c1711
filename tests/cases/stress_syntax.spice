* Written by hand for the overstress tests, in the syntax that Magic's netlister writes
* extractor syntax for the overstress reader: continuations, inline comments,
* M cards, global and ground names, kit devices that are not rated
.option scale=1e-6
.global sub!
.param wf=2u
.model dummy_r r

.subckt stress_syntax_cell VDD IN OUT VSS params: wf=2u
XM1 OUT IN a_12_n34# sub! sg13_lv_nmos
* a comment inside a continued card
+ w = {2*wf} l=0.13u
+ ng=2 as=0 ad=0 $ trailing comment
M2 OUT IN n$4 n$4 sg13_lv_pmos w=1u l=0.13u ; an M card
XM3 a_12_n34# IN gnd GND sg13_lv_nmos w=1u l=0.13u
XH1 VDD IN OUT VSS sg13_hv_nmos w=1u l=0.45u
XR1 n$4 VDD rsil w=0.5u l=2u
C1 OUT VSS 1.2f
C2 a_12_n34# sub! 0.3f
R3 OUT OUT__1 12.5
.ends
