* iris_tx: 1.2 V current-steering pad driver
* A released pad (EN low) sits at the far end's termination voltage.

.subckt iris_tx A EN IB PADP PADN VDD VSS IOVDD

* input inverters: a_b = !A, a_t = A, en_b = !EN
XMia_p a_b A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMia_n a_b A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMib_p a_t a_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMib_n a_t a_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMie_p en_b EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMie_n en_b EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* gate drivers on a supply switched by EN, with pull-downs for EN low.
* Strong pull-ups and weak pull-downs make the two gates cross high.
XMh vdd_en en_b VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
XMdn_p gn a_b vdd_en VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMdn_n gn a_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
XMpn gn en_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XMdp_p gp a_t vdd_en VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMdp_n gp a_t VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
XMpp gp en_b VSS VSS sg13_lv_nmos w=1u l=0.13u

* switching pair: M1 on PADN, M2 on PADP
XM1 dn gn tail VSS sg13_lv_nmos w=80u l=0.13u ng=8
XM2 dp gp tail VSS sg13_lv_nmos w=80u l=0.13u ng=8

* thick-oxide cascodes, gates at IOVDD through about 1 us
XMc1 PADN cg dn VSS sg13_hv_nmos w=40u l=0.45u ng=4
XMc2 PADP cg dp VSS sg13_hv_nmos w=40u l=0.45u ng=4
XRc IOVDD cg VSS rhigh w=0.5u l=9.715u b=5
XCc VSS cg VSS VSS sg13_hv_nmos w=34u l=34u

* tail mirror, 40 to 1, gate pulled to VSS with EN low
XMref IB IB VSS VSS sg13_lv_nmos w=6u l=0.5u
XM3 tail IB VSS VSS sg13_lv_nmos w=240u l=0.5u ng=40
XMoff IB en_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

.ends iris_tx
