* Four code centres, one a conversion, for the convert benches; the bench sets tclk.
.include netlist/pegsar_analog.spice
.include benches/common/controller.spice
.include benches/common/converter.spice

.param lsb={1/256}
.param code1=34 code2=85 code3=170 code4=221

* one level a conversion, stepped while the previous one holds; conversion 0 warms up
vin_src vin_s 0 pwl(0 {0.25+(code1+0.5)*lsb}
+ {16*tclk} {0.25+(code1+0.5)*lsb} {16*tclk+10n} {0.25+(code2+0.5)*lsb}
+ {26*tclk} {0.25+(code2+0.5)*lsb} {26*tclk+10n} {0.25+(code3+0.5)*lsb}
+ {36*tclk} {0.25+(code3+0.5)*lsb} {36*tclk+10n} {0.25+(code4+0.5)*lsb})

.save v(code) v(vin) v(cmp) v(clk) v(xadc.sum) v(xadc.ref_div) v(xadc.vhold) v(xadc.mref)
.tran 2n {52.5*tclk} uic
.meas tran code_34 find v(code) at={22*tclk}
.meas tran code_85 find v(code) at={32*tclk}
.meas tran code_170 find v(code) at={42*tclk}
.meas tran code_221 find v(code) at={52*tclk}
.meas tran max_error_lsb param='max(max(abs(code_34-code1), abs(code_85-code2)), max(abs(code_170-code3), abs(code_221-code4)))'
