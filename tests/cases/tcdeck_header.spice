* tcdeck_header.spice    Made-up model header of ss with high passives
.param MC_MM_SWITCH=0
.include KIT/continuous/parameters_fet_ss.spice
.include KIT/continuous/parameters_res_high.spice
.include KIT/continuous/parameters_cap_high.spice
.include KIT/continuous/models_resistors.spice
.include KIT/corners/ss.spice
.include KIT/rescap/res_high__cap_high.spice
.include KIT/rescap/res_high__cap_high__lin.spice
.option seed=1
.param passives=low
