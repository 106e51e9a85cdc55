# Icarus misreads $isunknown of a concatenation

Icarus Verilog 13 returned 1 for $isunknown({a, b, c}) with every bit of a, b and c known, in a
short test module run here, and 0 for the same call on one vector. tb/sar_ctrl_tb.sv counted
unknown outputs with $isunknown of a concatenation of all of them, so its X check could not be
trusted, although the bench passed.

Fix: the benches test for unknowns with a reduction XOR, (^{...}) === 1'bx, which gave 0 with
every bit known and 1 with a bit at x or z in the same test. tb/sar_ctrl_tb.sv, tb/pegsar_tb.sv
and tb/pegsar_reset_tb.sv all do so, and make test still passes.
