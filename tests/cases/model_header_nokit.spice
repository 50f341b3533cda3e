* a header naming no lv MOS section, written for the model's tests
.lib /nowhere/nokit/models/corner.lib mos_tt
.param vdd=1.2
