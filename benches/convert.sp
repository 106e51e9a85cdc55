pegsar convert: whole converter at four code centres
.include benches/common/four_levels.spice
.param warmups=1
.param tclk=500n
.end
