pegsar convert400: whole converter at four code centres, 4 MHz clock
.include benches/common/four_levels.spice
.param warmups=2
.param tclk=250n
.end
