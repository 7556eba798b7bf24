* ig-taperloop row library schematics, written from topology and sizes
* tl_lv_inv_1: inv lv
.SUBCKT tl_lv_inv_1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.300u L=0.130u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.450u L=0.130u ng=1 m=1
.ENDS

* tl_lv_inv_2: inv lv
.SUBCKT tl_lv_inv_2 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.550u L=0.130u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=0.800u L=0.130u ng=1 m=1
.ENDS

* tl_lv_inv_4: inv lv
.SUBCKT tl_lv_inv_4 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.800u L=0.130u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=1.200u L=0.130u ng=1 m=1
.ENDS

* tl_lv_buf_2: buf lv
.SUBCKT tl_lv_buf_2 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos W=0.300u L=0.130u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos W=0.450u L=0.130u ng=1 m=1
MN1 Y n1 VSS VSS sg13_lv_nmos W=0.550u L=0.130u ng=1 m=1
MP1 Y n1 VDD VDD sg13_lv_pmos W=0.800u L=0.130u ng=1 m=1
.ENDS

* tl_hv_inv_1: inv hv
.SUBCKT tl_hv_inv_1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos W=0.300u L=0.450u ng=1 m=1
MP0 Y A VDDH VDDH sg13_hv_pmos W=0.600u L=0.450u ng=1 m=1
.ENDS

* tl_hv_inv_2: inv hv
.SUBCKT tl_hv_inv_2 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos W=0.600u L=0.450u ng=1 m=1
MP0 Y A VDDH VDDH sg13_hv_pmos W=1.230u L=0.450u ng=1 m=1
.ENDS

* tl_hv_inv_4: inv hv
.SUBCKT tl_hv_inv_4 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos W=1.200u L=0.450u ng=2 m=1
MP0 Y A VDDH VDDH sg13_hv_pmos W=2.460u L=0.450u ng=2 m=1
.ENDS

* tl_hv_inv_8: inv hv
.SUBCKT tl_hv_inv_8 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos W=2.400u L=0.450u ng=4 m=1
MP0 Y A VDDH VDDH sg13_hv_pmos W=4.920u L=0.450u ng=4 m=1
.ENDS

* tl_hv_inv_16: inv hv
.SUBCKT tl_hv_inv_16 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos W=4.800u L=0.450u ng=8 m=1
MP0 Y A VDDH VDDH sg13_hv_pmos W=9.840u L=0.450u ng=8 m=1
.ENDS

* tl_hv_buf_4: buf hv
.SUBCKT tl_hv_buf_4 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos W=0.300u L=0.450u ng=1 m=1
MP0 n1 A VDDH VDDH sg13_hv_pmos W=0.600u L=0.450u ng=1 m=1
MN1 Y n1 VSS VSS sg13_hv_nmos W=1.200u L=0.450u ng=2 m=1
MP1 Y n1 VDDH VDDH sg13_hv_pmos W=2.460u L=0.450u ng=2 m=1
.ENDS

* tl_lv_tiehi: tie lv
.SUBCKT tl_lv_tiehi Y VDD VDDH VSS
*.PININFO Y:O VDD:B VDDH:B VSS:B
MN0 n1 n1 VSS VSS sg13_lv_nmos W=0.700u L=0.130u ng=1 m=1
MP0 Y n1 VDD VDD sg13_lv_pmos W=0.700u L=0.130u ng=1 m=1
.ENDS

* tl_lv_tielo: tie lv
.SUBCKT tl_lv_tielo Y VDD VDDH VSS
*.PININFO Y:O VDD:B VDDH:B VSS:B
MN0 Y n1 VSS VSS sg13_lv_nmos W=0.700u L=0.130u ng=1 m=1
MP0 n1 n1 VDD VDD sg13_lv_pmos W=0.700u L=0.130u ng=1 m=1
.ENDS

* tl_hv_tiehi: tie hv
.SUBCKT tl_hv_tiehi Y VDD VDDH VSS
*.PININFO Y:O VDD:B VDDH:B VSS:B
MN0 n1 n1 VSS VSS sg13_hv_nmos W=0.600u L=0.450u ng=1 m=1
MP0 Y n1 VDDH VDDH sg13_hv_pmos W=0.700u L=0.450u ng=1 m=1
.ENDS

* tl_hv_tielo: tie hv
.SUBCKT tl_hv_tielo Y VDD VDDH VSS
*.PININFO Y:O VDD:B VDDH:B VSS:B
MN0 Y n1 VSS VSS sg13_hv_nmos W=0.600u L=0.450u ng=1 m=1
MP0 n1 n1 VDDH VDDH sg13_hv_pmos W=0.700u L=0.450u ng=1 m=1
.ENDS

* tl_tap: tap
.SUBCKT tl_tap VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS

* tl_fill_1: fill
.SUBCKT tl_fill_1 VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS

* tl_fill_2: fill
.SUBCKT tl_fill_2 VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS

* tl_fill_4: fill
.SUBCKT tl_fill_4 VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS

* tl_lv_decap_4: decap lv
.SUBCKT tl_lv_decap_4 VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos W=0.800u L=0.880u ng=1 m=1
.ENDS

* tl_hv_decap_4: decap hv
.SUBCKT tl_hv_decap_4 VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
MN0 VSS VDDH VSS VSS sg13_hv_nmos W=0.600u L=0.880u ng=1 m=1
.ENDS

* tl_ls_up_cc: ls
.SUBCKT tl_ls_up_cc A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Ab A VSS VSS sg13_lv_nmos W=0.550u L=0.130u ng=1 m=1
MP0 Ab A VDD VDD sg13_lv_pmos W=0.800u L=0.130u ng=1 m=1
MN1 n1 Ab VSS VSS sg13_hv_nmos W=2.400u L=0.450u ng=4 m=1
MP2 n1 n2 VDDH VDDH sg13_hv_pmos W=0.300u L=1.000u ng=1 m=1
MN3 n2 A VSS VSS sg13_hv_nmos W=2.400u L=0.450u ng=4 m=1
MP4 n2 n1 VDDH VDDH sg13_hv_pmos W=0.300u L=1.000u ng=1 m=1
MN5 Y n2 VSS VSS sg13_hv_nmos W=0.600u L=0.450u ng=1 m=1
MP5 Y n2 VDDH VDDH sg13_hv_pmos W=1.230u L=0.450u ng=1 m=1
.ENDS

* tl_ls_up_cm: ls
.SUBCKT tl_ls_up_cm A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Ab A VSS VSS sg13_lv_nmos W=0.550u L=0.130u ng=1 m=1
MP0 Ab A VDD VDD sg13_lv_pmos W=0.800u L=0.130u ng=1 m=1
MN1 n1 Ab VSS VSS sg13_hv_nmos W=1.200u L=0.450u ng=2 m=1
MP2 n1 n1 VDDH VDDH sg13_hv_pmos W=0.600u L=0.450u ng=1 m=1
MN3 n2 A VSS VSS sg13_hv_nmos W=1.200u L=0.450u ng=2 m=1
MP4 n2 n1 VDDH VDDH sg13_hv_pmos W=0.600u L=0.450u ng=1 m=1
MN5 Y n2 VSS VSS sg13_hv_nmos W=0.600u L=0.450u ng=1 m=1
MP5 Y n2 VDDH VDDH sg13_hv_pmos W=1.230u L=0.450u ng=1 m=1
.ENDS

* tl_ls_up_iso: ls
.SUBCKT tl_ls_up_iso A EN Y VDD VDDH VSS
*.PININFO A:I EN:I Y:O VDD:B VDDH:B VSS:B
MN0 Ab A VSS VSS sg13_lv_nmos W=0.550u L=0.130u ng=1 m=1
MP0 Ab A VDD VDD sg13_lv_pmos W=0.800u L=0.130u ng=1 m=1
MN1 n1 Ab VSS VSS sg13_hv_nmos W=2.400u L=0.450u ng=4 m=1
MP2 n1 n2 VDDH VDDH sg13_hv_pmos W=0.300u L=1.000u ng=1 m=1
MN3 n2 A ENb VSS sg13_hv_nmos W=2.400u L=0.450u ng=4 m=1
MP4 n2 n1 VDDH VDDH sg13_hv_pmos W=0.300u L=1.000u ng=1 m=1
MN5 Y n2 VSS VSS sg13_hv_nmos W=0.600u L=0.450u ng=1 m=1
MP5 Y n2 VDDH VDDH sg13_hv_pmos W=1.230u L=0.450u ng=1 m=1
MNC n1 z VSS VSS sg13_hv_nmos W=0.600u L=0.450u ng=1 m=1
MNZ z EN VSS VSS sg13_hv_nmos W=2.400u L=0.450u ng=4 m=1
MPW z EN VDDH VDDH sg13_hv_pmos W=0.600u L=2.000u ng=1 m=1
MNE ENb EN VSS VSS sg13_lv_nmos W=0.550u L=0.130u ng=1 m=1
MPE ENb EN VDD VDD sg13_lv_pmos W=0.800u L=0.130u ng=1 m=1
.ENDS

* tl_ls_dn: ls
.SUBCKT tl_ls_dn A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MP0 n1 A VDD VDD sg13_hv_pmos W=0.600u L=0.450u ng=1 m=1
MN1 n1 A VSS VSS sg13_hv_nmos W=0.600u L=0.450u ng=1 m=1
MN2 Y n1 VSS VSS sg13_lv_nmos W=0.550u L=0.130u ng=1 m=1
MP2 Y n1 VDD VDD sg13_lv_pmos W=0.800u L=0.130u ng=1 m=1
.ENDS
