* Strike sources on the nets of the D input stage, charge in fC set from the
* control block; shape() and the supplies come from the deck that includes this.
* An nfet drain strike draws current from the net to VGND, a pfet drain strike
* drives current from VPWR into it, each through a 0 V source that measures it.
Vcharge_da_nfet charge_da_nfet 0 0
Bhit_da_nfet da sense_da_nfet I = v(charge_da_nfet)*1e-15*shape(time)
Vsense_da_nfet sense_da_nfet vgnd 0
Vcharge_da_pfet charge_da_pfet 0 0
Bhit_da_pfet sense_da_pfet da I = v(charge_da_pfet)*1e-15*shape(time)
Vsense_da_pfet vpwr sense_da_pfet 0
Vcharge_dc_nfet charge_dc_nfet 0 0
Bhit_dc_nfet dc sense_dc_nfet I = v(charge_dc_nfet)*1e-15*shape(time)
Vsense_dc_nfet sense_dc_nfet vgnd 0
Vcharge_dc_pfet charge_dc_pfet 0 0
Bhit_dc_pfet sense_dc_pfet dc I = v(charge_dc_pfet)*1e-15*shape(time)
Vsense_dc_pfet vpwr sense_dc_pfet 0
Vcharge_dt_nfet charge_dt_nfet 0 0
Bhit_dt_nfet dt sense_dt_nfet I = v(charge_dt_nfet)*1e-15*shape(time)
Vsense_dt_nfet sense_dt_nfet vgnd 0
Vcharge_dt_pfet charge_dt_pfet 0 0
Bhit_dt_pfet sense_dt_pfet dt I = v(charge_dt_pfet)*1e-15*shape(time)
Vsense_dt_pfet vpwr sense_dt_pfet 0
Vcharge_db_nfet charge_db_nfet 0 0
Bhit_db_nfet db sense_db_nfet I = v(charge_db_nfet)*1e-15*shape(time)
Vsense_db_nfet sense_db_nfet vgnd 0
Vcharge_db_pfet charge_db_pfet 0 0
Bhit_db_pfet sense_db_pfet db I = v(charge_db_pfet)*1e-15*shape(time)
Vsense_db_pfet vpwr sense_db_pfet 0
