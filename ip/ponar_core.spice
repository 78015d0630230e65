* ponar_core: the five blocks with estimated wire loads, feedback split for the loop probe

.subckt ponar_core vin vout vss vref ibias en fb_div fb_amp
xpass vin gate vout sense casc ponar_pass
xota vin vss ref_half fb_amp gate tail ibias en ponar_ota
xabl vin vss sense tail i9 en ibias ponar_abl
xnull gate vout casc i9 ponar_nuller
xdiv vout vref fb_div ref_half vss ponar_divider
* The slew-enhancement path ponar_slew is not instantiated: at light load its two sides can
* fire in turn for good after en returns or a line step.

* wire loads between the blocks
* Estimated at 0.1 fF/um from the planned floorplan. The gate and vout wiring inside the pass
* array comes from its extraction.
cw_tail tail vss 50f
cw_sense sense vss 30f
cw_casc casc vss 20f
cw_fb fb_div vss 30f
cw_ref ref_half vss 20f

.ends ponar_core
