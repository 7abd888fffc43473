# Divider restart in OpenVAF

The logic restarts the divider from a REF edge after fine acquisition, so the Verilog-A divider needs a way to reset its phase. We first tried `idt(f/N, ic, hold)` with the hold driven from the logic. In a 6 ns check with a 1 GHz phase and `ic` = 0.25, the integrator gave 0.25 while the hold was high, as the language reference says, but it started from 0 after the hold fell rather than from `ic`. Without a hold it gave `ic` at the operating point and then also ran on from 0.

The model divider now integrates with `idt(f/N, 0, hold)` and adds its own offset outside, `1 - trestart fref`, so that the next CKV rise comes `trestart` after the hold falls. The same hold from power-up to the first REF edge sets the start phase, so the start needs no `phase0`.

The first version of the step bound used `ceil`, and OpenVAF crashed while compiling it ("intrinsic llvm.ceil.f64 not found"). `floor(x) + 1` serves instead.
