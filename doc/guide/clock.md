# Integrator's clock

The integrator's benches take their switch phases from the clock generator in
designs/integ1/benches/clockgen.sp. It is built from XSPICE digital gates and bridges
only, and it holds no transistor. A bench includes it with
`.include clockgen.sp` or `.include $ROOT/designs/integ1/benches/clockgen.sp` and must
define `.param vdd`, because the bridges switch at vdd/2 and drive 0 to vdd:

```
XCLOCK CK BIT P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB clockgen
```

| port | direction | meaning |
|---|---|---|
| CK | in | master clock, phase 1 while high and phase 2 while low |
| BIT | in | quantizer bit |
| P1, P1B | out | phase 1 and its complement |
| P1D, P1DB | out | delayed phase 1 (bottom-plate switches) and its complement |
| P2, P2B | out | phase 2 and its complement |
| P2D, P2DB | out | delayed phase 2 and its complement |
| DP, DPB | out | P2D while BIT is high, and its complement |
| DN, DNB | out | P2D while BIT is low, and its complement |

Two NOR gates are cross-coupled through the delayed phases, so P2 rises only after P1D
has fallen and P1 rises only after P2D has fallen. P1 falls before P1D, which is what
bottom-plate sampling needs. Every output and its complement are driven from the same node
through a buffer and an inverter of equal delay, and every output has 0.1 ns edges. The
subcircuit parameters are the gate delay `gate_delay` (0.2 ns) and the delay from a phase to
its delayed phase `phid_delay` (0.4 ns). Settling is timed from the edge of P2, while the
charge moves only once P2D has risen, so keep `phid_delay` small.

DP and DN come from AND gates of phase 2 and the bit that have the delay `phid_delay`, so
they switch together with P2D. BIT must therefore hold from three gate delays (0.6 ns)
before P2 rises until P2 falls.

## Timing

The bench designs/integ1/benches/clockgen_timing.sp runs the generator at 20 MHz with
0.1 ns clock edges and measures the second period at the 50 % points. With the gate delay
g, the phase delay d, the output edge e and the half period T/2, the paths are as follows:

- From the rising edge of CK to P1 the edge passes the input bridge, the clock buffer, the
  NOR of phase 2, the delay of phase 2, the NOR of phase 1 and the output buffer, which
  makes 5g + d + e/2. P2 follows the falling edge of CK in the same way.
- From the falling edge of CK to the end of P1 it passes the input bridge, the clock
  inverter, the NOR of phase 1 and the output buffer, which makes 4g + e/2. Each phase
  therefore lasts T/2 - g - d.
- P1D and P2 both follow phase1_late, and P2 passes one NOR more, so the non-overlap is g.

| figure | hand calculation | ns | bench, ns |
|---|---|---|---|
| p1d_to_p2_ns, P1D falling to P2 rising | g | 0.2 | 0.2000 |
| p2d_to_p1_ns, P2D falling to P1 rising | g | 0.2 | 0.2000 |
| p1d_rise_delay_ns, p1d_fall_delay_ns | d | 0.4 | 0.4000 |
| p2d_rise_delay_ns, p2d_fall_delay_ns | d | 0.4 | 0.4000 |
| ck_to_p1_ns, ck_to_p2_ns | 5g + d + e/2 | 1.45 | 1.4510 |
| p1_length_ns, p2_length_ns | T/2 - g - d | 24.4 | 24.4000 |
| dp_first_ns, dn_second_ns (BIT high, then low) | T/2 - g - d | 24.4 | 24.4000 |
| dn_first_ns, dp_second_ns | 0 | 0 | 0.0000 |
| skew_ps, largest skew of a complement | 0 | 0 | 0.0000 ps |

The input bridge sees the clock's crossing only at the next time point, so the bench holds
its step at 2 ps and CK to P1 reads 1 ps late. The skew is taken from how far X + XB leaves
vdd, which gives the skew in full up to the 0.1 ns edge. tests/test_clockgen.py compares
every figure with the same calculation to within 10 ps, also at g = 0.3 ns and d = 0.7 ns,
and shows DP and DN gated with BIT held high and held low.
