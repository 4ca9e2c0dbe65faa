* restc_header.spice    Made-up model header of one corner
.param MC_MM_SWITCH=0
.param sheet_rs=2000
.include KIT/continuous/models_global.spice
.include KIT/continuous/models_resistors.spice
.include KIT/corners/tt.spice
.option seed=1
