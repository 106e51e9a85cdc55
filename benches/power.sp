pegsar power: whole converter at full-scale input, both supplies
.include netlist/pegsar_analog.spice
.include benches/common/controller.spice
.include benches/common/converter.spice

.param tclk=500n
.param lsb={1/256}
* d_cosim does not draw the controller's DVDD current, so 0.02 mW stands for it
.param logic_mw=0.02

vin_src vin_s 0 {0.25+255.5*lsb}

.save v(code) i(vavdd) i(vdvdd)
.tran 10n {32.5*tclk} uic

* two whole conversions after the warm-up
.meas tran avdd_ua avg par('-1e6*i(vavdd)') from={12.5*tclk} to={32.5*tclk}
.meas tran dvdd_ua avg par('-1e6*i(vdvdd)') from={12.5*tclk} to={32.5*tclk}
.meas tran code_255 find v(code) at={32*tclk}
.meas tran power_mw param='1e-3*(avdd_ua*vdd + dvdd_ua*vddd) + logic_mw'
.end
