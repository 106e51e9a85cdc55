* Four code centres, one a conversion, for the convert benches. The bench sets tclk and the
* number of warm-up conversions, which must span the master gate line's charging at its clock.
.include netlist/pegsar_analog.spice
.include benches/common/controller.spice
.include benches/common/converter.spice

.param code1=34 code2=85 code3=170 code4=221
* designed code centres, (64 + k + 1/2) R1/R2 / 256 V, with R1/R2 from the drawn bodies
.param r1_over_r2={38.42/38.23}
.param centre1={(64.5+code1)*r1_over_r2/256} centre2={(64.5+code2)*r1_over_r2/256}
.param centre3={(64.5+code3)*r1_over_r2/256} centre4={(64.5+code4)*r1_over_r2/256}

* one level a conversion, stepped while the previous one holds
.param shift={10*(warmups-1)*tclk}
vin_src vin_s 0 pwl(0 {centre1}
+ {16*tclk+shift} {centre1} {16*tclk+shift+10n} {centre2}
+ {26*tclk+shift} {centre2} {26*tclk+shift+10n} {centre3}
+ {36*tclk+shift} {centre3} {36*tclk+shift+10n} {centre4})

.save v(code) v(vin) v(cmp) v(clk) v(xadc.sum) v(xadc.ref_div) v(xadc.vhold) v(xadc.mref)
.tran 10n {52.5*tclk+shift} uic
.meas tran code_34 find v(code) at={22*tclk+shift}
.meas tran code_85 find v(code) at={32*tclk+shift}
.meas tran code_170 find v(code) at={42*tclk+shift}
.meas tran code_221 find v(code) at={52*tclk+shift}
.meas tran max_error_lsb param='max(max(abs(code_34-code1), abs(code_85-code2)), max(abs(code_170-code3), abs(code_221-code4)))'
