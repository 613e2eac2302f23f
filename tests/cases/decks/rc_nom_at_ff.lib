* decks case rc_nom_at_ff.lib: an ff corner (R/C set hh) loading the nominal R/C files
* (@KIT@ is the kit's libs.tech/combined folder, filled in by the test)
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include @KIT@/continuous/parameters_fet_ff.spice
.include @KIT@/continuous/parameters_res_nom.spice
.include @KIT@/continuous/parameters_cap_nom.spice
.include @KIT@/continuous/models_global.spice
.include @KIT@/continuous/models_fet.spice
.include @KIT@/corners/ff.spice
.include @KIT@/rescap/res_typical__cap_typical.spice
.include @KIT@/rescap/res_typical__cap_typical__lin.spice
