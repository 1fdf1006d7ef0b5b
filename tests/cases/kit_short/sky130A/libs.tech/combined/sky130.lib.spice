* A short model library of the kit's form, for the header's error cases

* ss without the typical resistor and capacitor files
.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.endl ss

* tt calls another section, which the header does not follow
.lib tt
.lib sky130.lib.spice ss
.endl tt

* sf names a file that is not here
.lib sf
.include continuous/parameters_fet_sf.spice
.endl sf

* fs has no mismatch switch
.lib fs
.include continuous/parameters_fet_ss.spice
.endl fs
