* decks case fet_tt_at_ss.lib: an ss corner loading the tt FET section's files
* (@KIT@ is the kit's libs.tech/combined folder, filled in by the test)
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include @KIT@/continuous/parameters_fet_tt.spice
.include @KIT@/continuous/parameters_res_low.spice
.include @KIT@/continuous/parameters_cap_low.spice
.include @KIT@/continuous/models_global.spice
.include @KIT@/continuous/models_fet.spice
.include @KIT@/corners/tt.spice
.include @KIT@/rescap/res_low__cap_low.spice
.include @KIT@/rescap/res_low__cap_low__lin.spice
