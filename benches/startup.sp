bias start-up after power-down release and after a slow supply ramp

.param tpd=100u tramp=1m

* RELEASE FROM POWER-DOWN
vdda vdda 0 {vdd}
vpda pda_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+5n} 0)
rpda pda_src pda 1k
vpdba pdba_src 0 pwl(0 0 {tpd} 0 {tpd+5n} {vdd})
rpdba pdba_src pdba 1k
xba ib_caa ib_gs_a ib_lp_a ib_hp_a ib_os_a vcma pda pdba vdda 0 bias
vsensa ib_caa ib_ca_a 0
xoa1 o1a vcma o1a ib_ca_a pda pdba vdda 0 ota
xoa2 o2a vcma o2a ib_gs_a pda pdba vdda 0 ota
xoa3 o3a vcma o3a ib_lp_a pda pdba vdda 0 ota
xoa4 o4a vcma o4a ib_hp_a pda pdba vdda 0 ota
xoa5 o5a vcma o5a ib_os_a pda pdba vdda 0 ota
cla1 o1a 0 1p
cla2 o2a 0 1p
cla3 o3a 0 1p
cla4 o4a 0 1p
cla5 o5a 0 1p

* SLOW SUPPLY RAMP WITH PD LOW
vddb vddb_src 0 pwl(0 0 {tramp} {vdd})
rddb vddb_src vddb 10
rpdb pdbb vddb 1k
rpdz pdb_low 0 1k
xbb ib_cab ib_gs_b ib_lp_b ib_hp_b ib_os_b vcmb pdb_low pdbb vddb 0 bias
vsensb ib_cab ib_ca_b 0
xob1 o1b vcmb o1b ib_ca_b pdb_low pdbb vddb 0 ota
xob2 o2b vcmb o2b ib_gs_b pdb_low pdbb vddb 0 ota
xob3 o3b vcmb o3b ib_lp_b pdb_low pdbb vddb 0 ota
xob4 o4b vcmb o4b ib_hp_b pdb_low pdbb vddb 0 ota
xob5 o5b vcmb o5b ib_os_b pdb_low pdbb vddb 0 ota
clb1 o1b 0 1p
clb2 o2b 0 1p
clb3 o3b 0 1p
clb4 o4b 0 1p
clb5 o5b 0 1p

.control
tran 0.2u 4m
wrdata startup.txt i(vsensa) i(vsensb)
meas tran vcm_a find v(vcma) at=3.9m
meas tran vcm_b find v(vcmb) at=3.9m
.endc
.end
