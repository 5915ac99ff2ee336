* Strike sources on every diffusion of the latch instance xh, charge in fC set
* from the control block through vcharge_SITE; shape() comes from the deck.
* Q is a port of xh, so its strikes go on the bench net q.
* An nfet drain strike draws current from the net into VGND, a pfet drain
* strike drives current from VPWR into the net, each through a 0 V source
* that measures it.
Vcharge_n0_nfet charge_n0_nfet 0 0
Bhit_n0_nfet xh.n0 sense_n0_nfet I = v(charge_n0_nfet)*1e-15*shape(time)
Vsense_n0_nfet sense_n0_nfet vgnd 0
Vcharge_n1_nfet charge_n1_nfet 0 0
Bhit_n1_nfet xh.n1 sense_n1_nfet I = v(charge_n1_nfet)*1e-15*shape(time)
Vsense_n1_nfet sense_n1_nfet vgnd 0
Vcharge_n2_nfet charge_n2_nfet 0 0
Bhit_n2_nfet xh.n2 sense_n2_nfet I = v(charge_n2_nfet)*1e-15*shape(time)
Vsense_n2_nfet sense_n2_nfet vgnd 0
Vcharge_n3_nfet charge_n3_nfet 0 0
Bhit_n3_nfet xh.n3 sense_n3_nfet I = v(charge_n3_nfet)*1e-15*shape(time)
Vsense_n3_nfet sense_n3_nfet vgnd 0
Vcharge_w0_nfet charge_w0_nfet 0 0
Bhit_w0_nfet xh.w0 sense_w0_nfet I = v(charge_w0_nfet)*1e-15*shape(time)
Vsense_w0_nfet sense_w0_nfet vgnd 0
Vcharge_w1_nfet charge_w1_nfet 0 0
Bhit_w1_nfet xh.w1 sense_w1_nfet I = v(charge_w1_nfet)*1e-15*shape(time)
Vsense_w1_nfet sense_w1_nfet vgnd 0
Vcharge_w2_nfet charge_w2_nfet 0 0
Bhit_w2_nfet xh.w2 sense_w2_nfet I = v(charge_w2_nfet)*1e-15*shape(time)
Vsense_w2_nfet sense_w2_nfet vgnd 0
Vcharge_w3_nfet charge_w3_nfet 0 0
Bhit_w3_nfet xh.w3 sense_w3_nfet I = v(charge_w3_nfet)*1e-15*shape(time)
Vsense_w3_nfet sense_w3_nfet vgnd 0
Vcharge_da_nfet charge_da_nfet 0 0
Bhit_da_nfet xh.da sense_da_nfet I = v(charge_da_nfet)*1e-15*shape(time)
Vsense_da_nfet sense_da_nfet vgnd 0
Vcharge_dc_nfet charge_dc_nfet 0 0
Bhit_dc_nfet xh.dc sense_dc_nfet I = v(charge_dc_nfet)*1e-15*shape(time)
Vsense_dc_nfet sense_dc_nfet vgnd 0
Vcharge_s1_nfet charge_s1_nfet 0 0
Bhit_s1_nfet xh.s1 sense_s1_nfet I = v(charge_s1_nfet)*1e-15*shape(time)
Vsense_s1_nfet sense_s1_nfet vgnd 0
Vcharge_qb_nfet charge_qb_nfet 0 0
Bhit_qb_nfet xh.qb sense_qb_nfet I = v(charge_qb_nfet)*1e-15*shape(time)
Vsense_qb_nfet sense_qb_nfet vgnd 0
Vcharge_q_nfet charge_q_nfet 0 0
Bhit_q_nfet q sense_q_nfet I = v(charge_q_nfet)*1e-15*shape(time)
Vsense_q_nfet sense_q_nfet vgnd 0
Vcharge_n0_pfet charge_n0_pfet 0 0
Bhit_n0_pfet sense_n0_pfet xh.n0 I = v(charge_n0_pfet)*1e-15*shape(time)
Vsense_n0_pfet vpwr sense_n0_pfet 0
Vcharge_n1_pfet charge_n1_pfet 0 0
Bhit_n1_pfet sense_n1_pfet xh.n1 I = v(charge_n1_pfet)*1e-15*shape(time)
Vsense_n1_pfet vpwr sense_n1_pfet 0
Vcharge_n2_pfet charge_n2_pfet 0 0
Bhit_n2_pfet sense_n2_pfet xh.n2 I = v(charge_n2_pfet)*1e-15*shape(time)
Vsense_n2_pfet vpwr sense_n2_pfet 0
Vcharge_n3_pfet charge_n3_pfet 0 0
Bhit_n3_pfet sense_n3_pfet xh.n3 I = v(charge_n3_pfet)*1e-15*shape(time)
Vsense_n3_pfet vpwr sense_n3_pfet 0
Vcharge_t1_pfet charge_t1_pfet 0 0
Bhit_t1_pfet sense_t1_pfet xh.t1 I = v(charge_t1_pfet)*1e-15*shape(time)
Vsense_t1_pfet vpwr sense_t1_pfet 0
Vcharge_da_pfet charge_da_pfet 0 0
Bhit_da_pfet sense_da_pfet xh.da I = v(charge_da_pfet)*1e-15*shape(time)
Vsense_da_pfet vpwr sense_da_pfet 0
Vcharge_dc_pfet charge_dc_pfet 0 0
Bhit_dc_pfet sense_dc_pfet xh.dc I = v(charge_dc_pfet)*1e-15*shape(time)
Vsense_dc_pfet vpwr sense_dc_pfet 0
Vcharge_qb_pfet charge_qb_pfet 0 0
Bhit_qb_pfet sense_qb_pfet xh.qb I = v(charge_qb_pfet)*1e-15*shape(time)
Vsense_qb_pfet vpwr sense_qb_pfet 0
Vcharge_q_pfet charge_q_pfet 0 0
Bhit_q_pfet sense_q_pfet q I = v(charge_q_pfet)*1e-15*shape(time)
Vsense_q_pfet vpwr sense_q_pfet 0
