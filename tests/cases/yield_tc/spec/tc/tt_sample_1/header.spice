* tc sample 1 of the yield tests
.param MC_MM_SWITCH=1
.option seed=1
