* iris_clamp_det: detection circuit of the lv power-rail clamp
* Outputs c, d and f drive the top, middle and bottom gates of the clamp stack.

.subckt iris_clamp_det iovdd iovss c d f

* RC timer
XR1 iovdd b iovss rhigh w=0.5u l=37u b=0
XMc1 a b a a sg13_lv_nmos w=39.6u l=5u ng=4

* bias chain, thirds of the rail at a and e, a sixth at k
XMd1 n1 n1 iovdd iovdd sg13_lv_pmos w=0.5u l=5u
XMd2 a a n1 n1 sg13_lv_pmos w=0.5u l=5u
XMd3 n3 n3 a a sg13_lv_pmos w=0.5u l=5u
XMd4 e e n3 n3 sg13_lv_pmos w=0.5u l=5u
XMd5 k k e e sg13_lv_pmos w=0.5u l=5u
XMd6 iovss iovss k k sg13_lv_pmos w=0.5u l=5u

* capacitors that hold a and e low in an event
XMc2 e a e e sg13_lv_nmos w=39.6u l=5u ng=4
XMn1 iovss e iovss iovss sg13_lv_nmos w=39.6u l=5u ng=4

* top gate c
XM1 c b iovdd iovdd sg13_lv_pmos w=20u l=0.13u ng=4
XM2 r a c c sg13_lv_pmos w=4u l=0.13u
XMp4 a r c c sg13_lv_pmos w=0.5u l=0.5u
XMr r a e e sg13_lv_nmos w=0.8u l=5u ng=2

* middle gate d and bottom gate f
XMp1 v b iovdd iovdd sg13_lv_pmos w=20u l=0.13u ng=4
XMp2 d a v v sg13_lv_pmos w=20u l=0.13u ng=4
XMp3 f e d d sg13_lv_pmos w=20u l=0.13u ng=4
XMp5 e k d d sg13_lv_pmos w=0.5u l=2u
XR2 f iovss iovss rhigh w=0.5u l=37u b=0

* clamp of a to e during an event
XM5 u d e e sg13_lv_nmos w=2u l=0.13u
XM6 e u a a sg13_lv_pmos w=4u l=0.13u
XMu u e a a sg13_lv_pmos w=0.5u l=1u

.ends iris_clamp_det
