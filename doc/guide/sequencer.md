# Integrator's sequencer

The sequencer in designs/integ1/benches/sequencer.sp wakes the integrator on a request and
powers it down in the reverse order. Like the clock generator, it is built from XSPICE
digital gates, flip-flops and bridges only, and the including deck must define
`.param vdd`. It times its releases from the clock generator's phase 1:

```
XSEQ REQ P1 IBON EN ENB PRE HOLD HOLDB sequencer t_bias=160n t_release=40n
```

REQ is the enable request and P1 the clock generator's phase 1, both read at vdd/2. IBON
switches the bench's IBIAS source on, PRE precharges the CMFB while it is high, HOLD
ties SUMP and SUMN towards VCM while it is high, and HOLDB is its complement. The bias time
`t_bias` and the release time `t_release` are the design point's (its [sequencer] table),
160 ns and 40 ns, in every bench of the integrator. The subcircuit's own defaults, used by
the sequencer timing bench below, are 60 ns and 40 ns. PRE is released between t_bias and
t_bias plus one clock period after the request, according to where the request falls
against phase 1. With 160 ns, the bias lines and the boosters of the extracted block have
left their power-down levels 17 ns or more before the earliest release at every corner and
crossing (First integrator's layout, Wake-up wherever the request falls). The order of the outputs and their
delays in gate delays g (`gate_delay`, 0.2 ns) are part of the block's interface:

| output | power-down level | on wake-up | on power-down |
|---|---|---|---|
| IBON | 0 | rises g after REQ rises | falls g after HOLD rises (2g after REQ) |
| EN | 0 | rises g after REQ rises | falls g after HOLD rises (2g after REQ) |
| ENB | vdd | falls g after REQ rises | rises g after HOLD rises (2g after REQ) |
| PRE | vdd | falls g after the first rising edge of P1 that comes t_bias or more after REQ rises | rises g after REQ falls |
| HOLD | vdd | falls g after the first rising edge of P1 that comes t_release or more after PRE starts to fall | rises g after REQ falls |
| HOLDB | 0 | rises with HOLD's fall | falls with HOLD's rise |

A delay runs from the 50 % point of REQ or P1 to the start of the output's 0.1 ns edge, so
the output's own 50 % point comes half an edge later. The bias is cut only once the
integrator is held, so when REQ falls before HOLD has been released, IBON, EN and ENB fall
g after REQ. A request that ends before PRE is released releases nothing, and the next
request waits t_bias again. While REQ is low both flip-flops are held in reset, whatever
their initial state, so the DC operating point and the first instant of a transient
already give the power-down levels.

The input bridges take the least delay that the model allows (1 ps) so that the gates and
flip-flops alone set the delays. REQ and P1 pass through equal bridges, so their delays
cancel where P1 is compared with t_bias.

## Sequencer timing

The bench designs/integ1/benches/sequencer_timing.sp drives the clock generator at 20 MHz
(CK rises at 5.05 ns, so P1 rises at 6.5 ns and every 50 ns after it) and raises REQ at
30 ns and drops it at 600 ns, each with a 0.1 ns edge. It prints the delays from REQ's
50 % points to each output's, and the levels at time 0. The first edge of P1 that meets
t_bias is the one at 106.5 ns. PRE starts to fall at 106.7 ns, so HOLD waits for the edge at
156.5 ns. In the table, e is the output edge of 0.1 ns.

| figure | hand calculation | ns | bench, ns |
|---|---|---|---|
| wake_ibon_ns, wake_en_ns, wake_enb_ns | g + e/2 | 0.25 | 0.2510 |
| wake_pre_ns | 106.5 + g + e/2 - 30 | 76.75 | 76.7530 |
| wake_hold_ns, wake_holdb_ns | 156.5 + g + e/2 - 30 | 126.75 | 126.7530 |
| down_hold_ns, down_holdb_ns, down_pre_ns | g + e/2 | 0.25 | 0.2520 |
| down_en_ns, down_enb_ns, down_ibon_ns | 2g + e/2 | 0.45 | 0.4520 |
| ibon_start_v, en_start_v, holdb_start_v | 0 | | 0 V |
| enb_start_v, pre_start_v, hold_start_v | vdd | | 1.8 V |

The bench reads 1 to 3 ps late, because each input bridge adds 1 ps and sees a crossing at
the next 2 ps step. tests/test_sequencer.py compares every figure with the same calculation
to within 20 ps, also with t_bias = 100 ns, t_release = 20 ns and g = 0.3 ns. It moves REQ to
50 ps before and 50 ps after the time that is t_bias ahead of the P1 edge at 106.5 ns, which
shows PRE and HOLD waiting a whole period in the second case. It also checks the power-down
levels at the DC operating point with the clock running and stopped, and with the
flip-flops started in the released state.
