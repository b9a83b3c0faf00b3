* corner sections of one model file
.LIB mos_tt
.ENDL mos_tt
.LIB mos_tt_mismatch
.ENDL mos_tt_mismatch
.lib mos_ss
.endl mos_ss
