* ponar: capacitor-free 1.2 V LDO

.include ponar_pass.spice
.include ponar_ota.spice
.include ponar_abl.spice
.include ponar_nuller.spice
.include ponar_divider.spice
.include ponar_slew.spice
.include ponar_core.spice

.subckt ponar vin vout vss vref ibias en
xcore vin vout vss vref ibias en fb fb ponar_core
.ends ponar
