# gaintk

gaintk is the Python package with which modulator teams draw the switched-capacitor
front end of a 2-1-1 cascade on SKY130 1.8 V devices. You describe matched primitives
(DiffPair, Mirror, CapArray, GuardRing and Switch) with a few parameters, and gaintk
draws them with klayout.db and writes their netlists. The same package sizes the first
integrator (integ1) and renders its schematic, and it will draw its layout and model the
cascade. Today the five primitives are built and signed off with their layout check, the
integrator's schematic is simulated at every corner, and every part still to come is
listed in signoff/pending.

## Requirements

You need the following on the machine:

- the SKY130A PDK installed under `$PDK_ROOT`
- KLayout's Python module (`klayout` from PyPI)
- Magic, Netgen and ngspice on your PATH
- the `signoff` command, which is the project's sign-off tool

gaintk builds what `signoff` judges and never judges it itself. A design is signed off
only when the last line of a run reads `SIGNOFF PASS`. A last line of `SIGNOFF OPEN`
means that every failure is listed in signoff/pending.

## Building and signing off

To set up the environment and sign off the example primitives, you run:

```
make venv
make prims signoff
```

`make venv` creates `.venv` with `python3 -m venv .venv` and installs the package with
`-e '.[test]'`. `make prims` draws the example primitives into build/prims, and
`make signoff` runs `signoff run signoff/prims.toml`. `make check-prims` runs the layout
check on every example primitive, and `make bench` prints the time to draw each one.

signoff's LVS refuses a cell that holds no device, so the lone guard ring stays open in
signoff/pending, and `gaintk check layout` stands in for it.

To run the tests, you run:

```
make venv
make test
```

Note that the Makefile runs gaintk from its own tree (with PYTHONPATH set to that tree)
and not from the copy installed in `.venv`. signoff plants its faults in a copy of the
project, and an installed package would run the unpatched code.

## Drawing primitives

The example primitives are drawn from the command line as follows:

```
gaintk prim pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 -o build/prims
gaintk prim mirror --dev pfet_01v8 --ratio 1:4 --guard nwell -o build/prims
gaintk prim switch --kind tgate --ndev nfet_01v8_lvt --wn 2.5 --ln 0.15 --pdev pfet_01v8_lvt --wp 5 --lp 0.35 --fingers 4 --dummies 1 -o build/prims
gaintk prim caparray --dev cap_mim_m3_1 --unit-pf 0.5 --groups 1,4 --centroid -o build/prims
gaintk prim guardring --guard psub --width 10 --height 6 -o build/prims
```

Every command can also be run as `python3 -m gaintk ...`. A bad parameter exits with
status 2, names the parameter and writes nothing.

In a script the same pair is written like this:

```python
from gaintk.prim import CapArray, DiffPair, GuardRing, Mirror, Switch

DiffPair(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2).write("build/prims")
```

`write` places CELL.gds, CELL.spice and CELL.toml in the folder. CELL.toml holds the
declared parameters, from which the layout check takes the ring type and the number of
dummies. A wrapper cell that you check on its own needs a CELL.toml of its own with
`guard` and `dummies`. The netlist is rendered from the parameters alone, never from the drawn shapes,
so LVS compares two independent descriptions.

### DiffPair

| parameter | values | meaning |
|---|---|---|
| dev | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | device type |
| w | um per finger, inside the PDK's model bins | finger width |
| l | um, inside the PDK's model bins | gate length |
| fingers | 1 or more per device, as the pattern allows | fingers of each device |
| pattern | ABBA or ABAB | placement of the two devices |
| dummies | 0 or more per row end | dummy gates at each end of the row |

In pattern ABBA the devices are built from units of two fingers around a shared drain,
placed in A B B A order, so the number of fingers must be a multiple of 4. Successive
periods alternate between ABBA and BAAB, so that with a multiple of 8 fingers each
device takes one end of the row and both see the same distances to the diffusion edges.
With an odd multiple of 4 fingers (4, 12, 20 and on) device A takes both ends, which is
listed in signoff/pending. In pattern
ABAB the units are interdigitated, and the number of fingers must be even. Note that
ABAB is not common-centroid: the centroid of A lies one unit to the left of that of B,
so a linear gradient along the row leaves an offset that ABBA cancels. Dummies sit
on their own diffusion, with gate, source and drain tied to the bulk rail.

| port | net |
|---|---|
| DA | drain of device A |
| DB | drain of device B |
| GA | gate of device A |
| GB | gate of device B |
| S | common source |
| B | bulk, guard ring and dummies |

#### Layout of a pair

The row is placed inside its guard ring, with the gate tracks above it and the source
and drain tracks below it, all on met2. From the row down, the tracks are S, DA, DB and
a second S, so that DA and DB have the same neighbours. Every drain strip runs down to
the DB track, whichever track it is connected to, so that both drains cross the same
wires. Above the row, GA and GB lie between two bulk shields tied to the ring for the
same reason. The pair's own rows in signoff/prims.toml hold the extracted drain and gate
capacitance of the two sides within 1 % of each other at every corner. The benches that
measure them are in designs/prims/benches.

### Mirror

A current mirror is drawn from two-finger units of one device, each unit around its own
drain strip, with all gates on G:

```
gaintk prim mirror --dev pfet_01v8 --ratio 1:4 --guard nwell -o build/prims
```

The N reference units are spread evenly among the M output units, symmetrically about the
middle of the row, so a 1:4 mirror reads O O R O O and a 2:4 mirror O R O O R O. The
reference and the output share their centroid unless N is odd and N + M is even (1:3,
3:1), where no symmetric placement exists and the reference sits half a unit off the
middle. The gate is a pin of its own, so you tie G to DR at the level above for a diode
reference, or drive it from a bias line. Below the row the tracks are S, DR, DO and a
second S, as in the pair.

| parameter | values | meaning |
|---|---|---|
| dev | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | device type |
| w, l | um, inside the PDK's model bins | finger width and gate length |
| ratio | N:M, two positive integers | reference units to output units, two fingers each |
| guard | psub for NMOS, nwell for PMOS | guard ring, taken from the device when omitted |
| dummies | 0 or more per row end | dummy gates at each end of the row |

| port | net |
|---|---|
| DR | drain of the reference |
| DO | drain of the output |
| G | common gate |
| S | common source |
| B | bulk, guard ring and dummies |

The bench designs/prims/benches/mirror_match.sp feeds the example mirror's reference with
the block's 10 uA as a diode, holds the output at the reference's drain voltage and
prints the error of the output current against 40 uA. Its row mirror_ratio_mismatch in
signoff/prims.toml holds 3 sigma over 20 mismatch samples at tt within 10 %, the accuracy
that the bias lines of the integrator may assume. The example's units of 2/1 um run at
a source-gate voltage of 1.24 V at tt (`signoff sim signoff/prims.toml mirror_match
--schematic`), so a mirror for the integrator's bias will need wider units where the
rails leave less headroom.

### Switch

A switch is an NMOS device, a PMOS device or a transmission gate of both, with `fingers`
gates between alternating A and Z strips:

```
gaintk prim switch --kind tgate --ndev nfet_01v8_lvt --wn 2.5 --ln 0.15 --pdev pfet_01v8_lvt --wp 5 --lp 0.35 --fingers 4 --dummies 1 -o build/prims
```

In a transmission gate the NMOS row sits in a p-tap ring and the PMOS row to its right in
an n-tap ring in its own n-well, and the A and Z tracks run below both rows through both
rings. Each ring carries its own bulk pin, so that the n-well can go to VDD and the
substrate ring to ground. An `nmos` switch takes only ndev, wn and ln, and a `pmos`
switch only pdev, wp and lp. The other side's parameters are then neither checked nor
written to CELL.toml. Use nfet_01v8_lvt for switches whose terminals sit near VCM, because
a plain nfet_01v8 there is slow at ss and -40 C.

| parameter | values | meaning |
|---|---|---|
| kind | nmos, pmos, tgate | devices of the switch |
| ndev, wn, ln | an NMOS device of the kit, W and L in its bins | NMOS device, um per finger |
| pdev, wp, lp | a PMOS device of the kit, W and L in its bins | PMOS device, um per finger |
| fingers | 1 or more per device | gates of each device |
| dummies | 0 or more per row end | dummy gates at each end of each row |

| port | nmos and pmos | tgate |
|---|---|---|
| A, Z | switched terminals | switched terminals |
| G | gate | NMOS gate, on when high |
| GB | | PMOS gate, on when low |
| B | bulk, ring and dummies | |
| BN | | NMOS bulk, p-tap ring and NMOS dummies |
| BP | | PMOS bulk, n-tap ring and PMOS dummies |

The bench designs/prims/benches/switch_ron.sp walks A from rail to rail with Z held
10 mV below it and prints the largest on-resistance of the example transmission gate. Its
row switch_ron_peak in signoff/prims.toml allows 2.9 kohm at every corner, each at -40 C
and 85 C and at 1.71 V and 1.89 V, so that the slow, cold crossing is included. In a
sampling phase of 20 ns, 0.5 pF settles to 0.1 % through 5.8 kohm, and the row gives half
of that to the transmission gate and half to the top-plate switch in series with it.

### CapArray

A capacitor array is a set of capacitors built from equal MIM units
(sky130_fd_pr__cap_mim_m3_1) inside a ring of dummy units one unit deep. The bottom
plate (met3) of each unit is the driven side and the top plate (capm, contacted by via3 to
met4) the sensitive one. In a script you write `CapArray(dev="cap_mim_m3_1",
unit_pf=0.5, groups=(1, 4), centroid=True, name="caparray")`.

| parameter | values | meaning |
|---|---|---|
| dev | cap_mim_m3_1 | MIM device |
| unit_pf | 0.009245 to 1.818045 pF | capacitance of one unit |
| groups | unit counts of 1 or more, such as 1,4,1,4 | units of each capacitor |
| centroid | flag | common-centroid placement, or else the groups in order, row by row |
| name | cell name | name of the cell and its files |

A unit is a square capm of side s, and the kit's nominal model gives it 2 fF/um2 on
(s + 0.15 um)^2. The side is the nearest multiple of 10 nm to the one that holds unit_pf,
so that the unit stays centred on the 5 nm grid, and it must lie within the 2 to 30 um
that the kit's Magic generator draws. A unit of 0.5 pF is 15.66 um square and holds
499.91 fF. All units are instances of one unit cell (CELL_unit), mirrored in every second
column.

| port | net |
|---|---|
| TOPn | top plate of group n, on met2 at the left end of its bus above the array |
| BOTn | bottom plate of group n, on met3 at the left end of its bus below the array |
| SH | both plates of every dummy unit, the met3 mesh and every shield, on met3 at the left of the mesh |

The ports come in group order (TOP0 BOT0 TOP1 BOT1 ... SH). SH is meant to be tied to VCM.
CELL.toml declares `guard = "none"` and `dummies = 1` for the layout check.

#### Placement

The units are placed on a grid of rows by columns with no spare position, where the
number of rows is the largest divisor of the unit count that is not above its square root
(10 units give 2 rows of 5). With `--centroid`, positions are taken in pairs that are
point-symmetric about the centre of the grid:

1. The first group with an odd count takes the centre position, where one exists.
2. The single leftover units of the other odd groups are paired in group order, and each
   pair takes the free symmetric pair nearest the centre.
3. The remaining pairs are dealt to the groups in turn, in row order, so that the groups
   interleave.

Every group's centroid then lies at the array centre, except for a paired odd unit, whose
joint centroid with its partner does. For 1,4,1,4 the two 1-unit groups take the centre
column, which is what a fully differential integrator wants:

| row | column 1 | column 2 | column 3 | column 4 | column 5 |
|---|---|---|---|---|---|
| upper | 1 | 3 | 0 | 1 | 3 |
| lower | 3 | 1 | 2 | 3 | 1 |

#### Routing

The channels between columns alternate between top-plate and bottom-plate channels. Each
unit takes its top plate by a met4 stub into one neighbouring channel and its bottom plate
by a met2 stub into the other, and the tracks run up to the top-plate buses above the
array and down to the bottom-plate buses below it. Top-plate and bottom-plate wiring
therefore never share a channel and never cross. An SH met3 mesh fills every channel and
every space between rows, and it lies between the met4 and the met2 level. It keeps
1.34 um from capm (capm.11 in Magic's deck). Every track has an SH shield on each side,
and a stub that crosses a shield passes through a gap in it.

Above the array the top-plate buses run on met2 under an SH met3 plane, with SH met2
between them, and a via stack through a hole in the plane lands each track on its own
bus. Below the array the bottom-plate buses run on met3 with SH met3 between them. The
only crossings are those of a top-plate track over the other top-plate buses, with the SH
plane between them, and those of a bottom-plate track under the other bottom-plate buses.

### GuardRing

A lone guard ring is a closed tap ring with its pin B. Its width and height are the inside
of the ring in um, and `--guard` is `psub` (a p-tap ring in the substrate) or `nwell` (an
n-tap ring in its n-well). The MOS primitives draw the same ring around their rows.

## Layout check

The layout check reads a drawn cell and looks for its guard ring and dummies:

```
gaintk check layout build/prims/pair.gds
```

On a fault it prints `guard ring missing` or `dummy missing` and exits with status 1.
An input that cannot be read, such as a missing CELL.toml or an unknown ring type, exits
with status 2. The check reads only the GDS and the declaration, never the generator's
records, and it runs KLayout's device extraction on the layout.

The check reads the whole hierarchy of the cell, so a primitive placed as an instance
(rotated, mirrored or several levels deep) is judged as it is drawn. Every NMOS gate must
lie inside a closed p-tap ring and every PMOS gate inside a closed n-tap ring in its
n-well, on a labelled net that is the gate's bulk. A wrapper can hold several rings, and
each gate is judged against the rings that enclose it. The rows of gates are found from
where the source and drain touch each gate, so a rotated row is still one row with two
ends, and each end must hold the declared dummies tied to that row's bulk. A fault in a
vertical row is reported at its x place and its bottom or top end.

A cell that holds both polarities, such as a transmission-gate switch, declares both
ring types, as `guard = "psub,nwell"` or `guard = ["psub", "nwell"]` in CELL.toml, or as
`--guard psub,nwell` on the command line. A declared type needs its closed, labelled ring
even when no gate of its polarity is present.

A ring is named only by a label on its own tap and metal. Every p-tap ring meets the
one substrate net, so the label of another ring in the same layout does not count.

In a capacitor array the check reads the MIM units through the hierarchy and finds the
nets of both plates of each unit. A unit with its plates on two pins is active, and a
unit with both plates on one net is a dummy. Every position within `dummies` rows and
columns of an active unit must hold an active unit or a dummy of the same size, or else
the check prints `dummy missing`. The array declares `guard = "none"`, which requires no
tap ring and fails a layout that holds gates.

```
gaintk check layout --guard none --dummies 1 build/prims/caparray_diff.gds
```

Note the limits of the check. A pair whose own ring is open or gone still counts as
guarded when a larger ring of its type encloses it, because the check does not know
where one primitive ends and the next begins. For the same reason, gates of one polarity
on one line inside the same rings form one row, so two primitives placed end to end in
one ring are counted only at the outer ends. Both are listed in signoff/pending. Gates
off the x and y axes (an instance at 45 degrees) cannot be placed in rows, and the check
exits with status 2.

## Capacitance report

`gaintk report caps` reads the extracted netlist of an array and prints each group's
capacitance, the error of each group's ratio to group 0 against the declared ratio, and
the coupling of each top plate to every other net:

```
signoff extract signoff/prims.toml caparray_diff
gaintk report caps build/extracted/caparray_diff.spice --declared build/prims/caparray_diff.toml
```

A group's capacitance is its MIM units from the kit's nominal model plus every parasitic
capacitor between its own top and bottom plate. The report ends with `name = value` lines,
among them `ratio_error_pct` (the worst group) and `top_coupling_ff` (the largest coupling
of a top plate to another group's bottom plate). It exits with 2 when the netlist is
missing, cannot be read or lacks a group's nets, and with 1 when a group holds another
number of units than declared or a MIM device has its plates swapped. `make caps-report`
writes the report of caparray_diff into doc/caparray_caps.md. The bench
designs/prims/benches/caparray_match.sp measures the same two figures in ngspice, and the
rows caparray_diff_ratio_error (at most 0.05 %) and caparray_diff_top_coupling (at most
0.25 fF) in signoff/prims.toml hold them.

## Integrator's clock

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

### Timing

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

## Integrator's sequencer

The sequencer in designs/integ1/benches/sequencer.sp wakes the integrator on a request and
powers it down in the reverse order. Like the clock generator, it is built from XSPICE
digital gates, flip-flops and bridges only, and the including deck must define
`.param vdd`. It times its releases from the clock generator's phase 1:

```
XSEQ REQ P1 IBON EN ENB PRE HOLD HOLDB sequencer t_bias=60n t_release=40n
```

REQ is the enable request and P1 the clock generator's phase 1, both read at vdd/2. IBON
switches the bench's IBIAS source on, PRE precharges the CMFB while it is high, HOLD
holds SUMP and SUMN at VCM while it is high, and HOLDB is its complement. A bench can tune the bias time `t_bias`
(60 ns) and the release time `t_release` (40 ns). The order of the outputs and their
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

### Sequencer timing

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

## Post scripts

The integrator's benches write their vectors with `wrdata` after `set wr_vecnames` and
`set wr_singlescale`, which gives a header of names and one time column. signoff runs a
post script from the project's root after each run, and the script reads NAME.txt in the
run's folder `$SIGNOFF_DIR`. You can also name the file or its folder:

```
python3 -m gaintk.sim.settle RUN_FOLDER --band 0.0008
python3 -m gaintk.sim.gain RUN_FOLDER/gain.txt --swing 1.0
```

| script | file and columns | figures |
|---|---|---|
| gaintk.sim.settle | settle.txt: time, vod, p2 | settle_ns, step_v |
| gaintk.sim.gain | gain.txt: time, vod, vid, p1 | dc_gain_db, dc_gain_mid_db, gain_at_vod, gain_low_db, gain_low_at_vod |
| gaintk.sim.wake | wake.txt: time, ocm, scm, idd, req | wake_ns, ocm_settled_v, scm_settled_v, idd_settled_ma |
| gaintk.sim.weight | weight.txt: time, vod, vid, top, bot, p2 | cs_cf, g1_error_pct, cs_cf_spread_pct |

The settle script takes the longest high interval of p2 (above half its high level), which
must last 150 ns. Its rising 50 % point is t0, and the final value is vod at the last sample
at which p2 is still at 90 % of its high level. settle_ns runs from t0 to the last crossing
of the band around the final value (0.8 mV each way, `--band` in volts), and it is 0 when vod
stays inside the band. step_v is the final value less vod at t0.

The gain script samples vod and vid at the last sample of each p1 high interval at 90 % of
its high level, and takes -dvod/dvid of each pair of consecutive samples. dvod/dvid must be
negative in every pair. The pairs that overlap -1 V to +1 V (`--swing`) count, and the
samples must reach both ends. dc_gain_db is the least of them in dB, dc_gain_mid_db is the
pair nearest vod = 0, and gain_at_vod is the middle vod of the least pair. gain_low_db is
the pair whose middle lies nearest vod = -1 V (minus `--swing`), and gain_low_at_vod that
middle.

The wake script times the wake-up from t_req, the 50 % rising point of REQ, which must rise
exactly once and stay high to the end of the file. ocm and scm are the common modes of the
outputs and of the summing nodes, and idd is the supply current (VDD plus IBIAS) in A. The
settled values are the means of ocm, scm and idd over the last 100 ns of the file
(`--settled` in seconds). The current is judged by its mean over the clock period before
each time (`--period`, 50 ns), so it is not judged in the first period of the file. A time
is in band when ocm and scm lie within 10 mV of their settled values (`--band` in volts) and
the mean current within 5 % of its settled value (`--current-band` in %). wake_ns runs from
t_req to the point at which the waveforms enter the band for the last time, interpolated
between samples, and the script names the signal that entered last. It is 0 when the
waveforms are in band from t_req on. The run fails when the last sample is out of band,
when the final in-band interval is shorter than the settled time, and when the settled
current is not positive.

The weight script measures Cs/Cf from each whole high interval of p2 (above half its high
level). vod and vid are the differential output and summing node, and top and bot the
differential top and bottom plates of Cs. Sample a is the last sample before p2 rises
through 50 %, and sample b the last sample at which p2 is still at 90 % of its high level.
The charge on the summing node and the top plate of Cs is conserved between them, which
gives

```
Cs/Cf = [(vid_b - vod_b) - (vid_a - vod_a)] / [(top_a - bot_a) - (top_b - bot_b)]
```

The OTA's input error cancels because vid enters exactly. The script takes the last 4
transfers (`--transfers`), and it fails when p2 holds fewer whole intervals or when the step
across Cs in one of them is under 10 mV. cs_cf is their mean, g1_error_pct its error
against 0.25 (`--nominal`) in %, and cs_cf_spread_pct the largest less the least transfer
over the mean in %.

A script exits with status 2 when its file is missing, empty or garbled, or lacks a
column, and with 1 when the waveform breaks a rule above. The message goes to stderr and
names the file. wrdata prints nine significant digits unless numdgt is set, and around an
event of a digital gate ngspice takes far smaller steps than that, so a row that repeats
the time of the row before it replaces that row. A time that goes back is an error.

gaintk.sim.decks lints a bench deck. It lists the lines that hold `reset`, `alterparam`,
`setseed` or a seed option, every device probe (`@m.xdut.xm1[gm]`), every probed net inside
a cell (`v(xdut.x1.n)`) and every probed net that is not on the instance line of the cell
under test.

## Sizing from gm/ID tables

gaintk sizes devices from tables of their operating points, which ngspice computes from
the kit's models. You build the tables with:

```
make luts
```

This runs `python -m gaintk.sizing.sweep -o build/luts`, which sweeps each device and
length in ngspice (three runs at a time, `--jobs N` to change) and writes one file per
device and corner, such as build/luts/nfet_01v8_lvt_tt.npz. Each run keeps its deck and
log in a folder of its own under build/sweep_runs/full, and a failed run stops the build.
The tables are not committed. A build of commit 02da429 with 3 workers took 9.0 min on
this 8-core machine (170 ngspice runs) and wrote 20 tables of 74.4 MB in all.

| axis | values |
|---|---|
| device | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt |
| corner | tt (1.80 V, 27 C), ss (1.71 V, 85 C), ff (1.89 V, -40 C), sf and fs (1.80 V, 27 C) |
| l | 0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2 and 4 um, from 0.35 um for pfet_01v8_lvt as its bins require |
| vgs | 0 to 1.8 V in 25 mV |
| vds | 0.05 to 1.8 V in 50 mV |
| vsb | 0, 0.2, 0.4 and 0.6 V |

Voltages are magnitudes, so a PMOS table is read with positive numbers too. The device
is one finger of W = 5 um.

| array | unit | quantity |
|---|---|---|
| id_w | A/um | drain current per um of width |
| gm_id | 1/V | gm / ID |
| gds_id | 1/V | gds / ID |
| cgg_w | F/um | gate capacitance per um of width |
| ft | Hz | gm / (2 pi cgg) |
| vth | V | threshold voltage of the model |

Note that ngspice reports cgg of the kit's BSIM4 devices without the overlap
capacitances, so cgg_w adds cgso, cgdo and cgbo to it. Each file also holds its axes
and the device, corner, process, vdd, temp, W, the command that wrote it and the kit's
model library.

In a script you look a device up like this:

```python
from gaintk.sizing.gmid import load_table

table = load_table("nfet_01v8_lvt", "tt")
table.at("gm_id", l=0.5, vgs=0.62, vds=0.55, vsb=0.1)
table.size(gm_id=15, l=0.5, vds=0.6, current=10e-6)
```

`at` interpolates linearly between the grid points, with id_w and ft on a log scale
because they grow exponentially below threshold. A point outside the table raises
`TableError` and is never extrapolated. `vgs_for_gmid` searches only above the peak of
gm/ID. On part of the pfet_01v8 curves (every one at ff) gm/ID rises again somewhere
between 0.4 and 1.2 V of VGS, and a value that such a curve meets more than once above
its peak raises as well.
`size` returns VGS, the current per um, the exact width and its figures, and the number
of 5 um fingers rounded up.

The tests read only the slice in tests/cases/luts, which `python -m gaintk.sizing.sweep
--slice` writes: nfet_01v8_lvt at tt and ss, L of 0.5 and 1 um, VGS in 25 mV, VDS in
0.1 V and VSB of 0 and 0.2 V. One of them holds the look-up within 2 % of an ngspice
operating point between the grid points (L = 0.5 um, VGS = 0.62 V, VDS = 0.55 V,
VSB = 0.1 V).

## First integrator

integ1 is a gain-boosted folded cascode. Each of its four main cascodes is driven by a
folded booster that holds the cascode's source at a replica's level, PR for the PMOS
sources and R4 for the sinks. The cascodes' gates are pins of the block (GCP1 and GCP2 on
the PMOS cascodes of OUTP and OUTN, GCN1 and GCN2 on the NMOS ones), so that a bench can
inject a current at them. Each PMOS source carries 1.2 times the tail current, so that the
0.8 V settling step never empties a folding node. In power-down EN cuts each booster's tail
and mirror, and each booster's output is pulled to the rail that turns its cascode off.

`gaintk size integ1 --fs 20e6` reads the gm/ID tables, sizes the input pair, the PMOS
sources, both cascodes and the four boosters at ss for their chosen gm/ID and unity-gain
frequency, and writes the design point to designs/integ1/design.toml. With it go the
predicted gm, GBW, gain at mid-swing and at the swing's edge, the least gain with the main
cascodes and with every cascode at 0.15 um, each booster's gain and unity-gain frequency,
the supply current, the settling at W and at W/2 and the wake-up, at every corner. The
design point is committed, so you need the tables only to size again. To render the
schematic and simulate it, you run:

```
make integ1
signoff sim signoff/integ1.toml settle --schematic --corner ss
signoff run signoff/integ1.toml
```

`make integ1` runs `gaintk block integ1 --fs 20e6 -o build/integ1`, which renders
build/integ1/integ1.spice from the design point and the primitives' subcircuits. The
benches live in designs/integ1/benches and drive the block from the clock generator, the
sequencer and ideal bench sources. Each probes only pins of the block and the bench's own
stimuli.

| bench | figure | what it does |
|---|---|---|
| gain | gain.dc_gain_db | walks the output from -1.05 V to +1.05 V in 0.1 V steps; gaintk.sim.gain takes the least gain over +/-1 V |
| settle | settle.settle_ns | makes the 0.8 V step in a 225 ns integration phase; gaintk.sim.settle times it, and the deck prints the peak top-plate voltage and the largest voltage across a switch |
| supply | supply.idd_ma | averages the current from VDD, which also feeds IBIAS, over 8 periods once released, with the bit toggling |
| pd | pd.ipd_ua | averages the same current with no request, the clocks stopped low and the inputs at VCM |
| wake | wake.wake_ns | starts from the power-down state with SUMP and SUMN displaced by 0.5 V, raises REQ at 25 ns, and gaintk.sim.wake times the wake-up at the ends of the phases |
| weight | weight.g1_error_pct | transfers inputs at VCM +/- 0.1 V against toggling references; gaintk.sim.weight fits Cs/Cf over four transfers, apart from the switches' fixed charge |
| gain_ac | none | holds phase 1, forces vod with bench-only servos and reads the open-loop AC gain at vod = 0 and -1 V; a command bench, gaintk.sim.gain_ac |
| stability | stability.pm_main_deg, stability.pm_booster_deg | holds phase 2 and breaks the main loop and each booster loop in turn, and reads the boosters' closed-loop peaking; a command bench, gaintk.sim.stability_bench |

In power-down PRE ties the outputs to VCM and the CMFB node to its reference, HOLD ties
the summing nodes to VCM, and EN cuts every bias branch at its drain. On a request the
sequencer turns on IBIAS and EN, releases PRE on the first phase 1 that comes 90 ns later,
when the bias lines and the boosters have settled, and releases HOLD one period after
that. While HOLD is high a second, larger pair of CMFB capacitors joins the loop, so that
the common mode settles within a few periods. Once the integrator runs, only the small pair
(0.05 pF) loads the outputs. These delays are written in the design point's [sequencer]
table, and a test holds the benches to them. The CMFB reference VCMR comes from a replica
of one sink under its cascode, which runs at twice a bias branch's current so that it
precharges the sinks' gates as fast as VBP1 turns the PMOS sources on.

The top-plate switches are transmission gates. Their NMOS halves pass the charge near VCM,
and their PMOS halves pass it when a bottom-plate step of 1.6 V lifts a top plate far above
VCM. Each bottom plate carries a 0.15 pF capacitor to VSS, because it floats with its top
plate while the switches around it change over, and their charge would otherwise lift it
past 1.95 V.

The corner crossings of the specification are corners of signoff/integ1_crossings.toml,
which is run outside CI with, for example:

```
signoff sim signoff/integ1_crossings.toml wake --schematic --corner ss_cold --samples 0
```

The project's own rows are the loops' margins (the main loop at least 60 degrees and each
booster loop at least 45 degrees at every corner), the rows in mismatch samples, the device
voltages and the gain bench against the AC bench. tests/test_own_rows.py and
tests/test_gain_compare.py hold the margins and the gain on the schematic, and
tests/test_voltages.py the device voltages (see Device voltages).

The rows in samples are [[spec]] rows of signoff/integ1_samples.toml, which is run outside
CI, because they take about 200 runs:

```
signoff sim signoff/integ1_samples.toml wake settle supply --schematic
```

| row | figure | limit | samples |
|---|---|---|---|
| wake_in_samples | wake.wake_ns | 300 ns | 20 at tt, ss, ff and ff_hot_low |
| settling_in_samples | settle.settle_ns | 20 ns | 20 at tt and ss |
| supply_in_samples | supply.idd_ma | 1.5 mA | 40 at tt |

`python3 -m gaintk.sizing.matching` estimates by hand the sigma of the supply current from
the bias chain's mismatch. It reads the kit's mismatch constants, takes each device's
operating point from an ngspice `.op` of the rendered schematic at tt, and ranks the
devices by their share of the variance. Every device line passes its finger count as mult
as well as m, so that the kit draws each device's mismatch for the area of all its
fingers.

The figures at every corner, the predictions beside them and the runs that made them are
in the report First integrator on the schematic, the attempts at the gain row in Attempts
at dc_gain, and the crossings in Corner crossings of the first integrator, all under doc/.

### Gain by an AC bench

The gain bench reads the incremental gain from a staircase in the running integrator.
The bench gain_ac measures the same gain another way, and gates no row. It holds the OTA
in phase 1 (P1, P1D, P2B, DPB, DNB, EN and HOLDB high, ENB, PRE, HOLD and the other phases low),
with IBIAS at 10 uA, the references and inputs at VCM and 1 pF on each output. It then
reads |vod/vid| in an AC analysis at 10 Hz, below the boosted OTA's dominant pole, once with
the output at vod = 0 and once at vod = -1 V:

```
make integ1
signoff sim signoff/integ1.toml gain_ac --schematic --corner ss
python3 -m gaintk.sim.gain_ac --netlist CELLS --header HEADER --dir FOLDER
```

In a static phase the switched-capacitor CMFB leaves CMC and the plates of its capacitors
without a DC path, so the bench works on a copy of the netlist in which CMC is a port of
integ1. A B source drives CMC through a 1e21 H inductor from the filtered error of the
output common mode, which holds the DC common mode at VCM and leaves CMC to the CMFB
capacitors above about 1e-5 Hz, where the inductor's reactance passes the capacitors'. A second servo drives SUMP and SUMN about VCM from the filtered error
of vod, and the AC stimulus adds to it. Both filters have their corner near 1e-10 Hz, and
the gain is taken from vid at the pins, so the servos do not enter the figure. The servos
and the sources stay in the bench's decks.

gaintk.sim.gain_ac runs as signoff's `command`. It copies `$SIGNOFF_NETLIST` into
`$SIGNOFF_DIR` with CMC exposed, writes one deck for each vod that includes
`$SIGNOFF_HEADER` and the copy, and runs ngspice there with a .spiceinit of its own (one
thread, `ngbehavior=hsa`, `ng_nomodcheck`). signoff's header gives the models, the seed,
`.temp` and `.param vdd`, and the start-up file comes from signoff's environment, which the
script overrides so that a run by hand is the same run. The instance line takes the ports
from the netlist's `.subckt integ1` line, ties VSS to ground and leaves any port that the
bench does not drive on a net of its own, which it names as left open. It prints
ac_gain_mid_db, ac_vod_mid, ac_gain_low_db and ac_vod_low (`--low` moves the low reading,
`--frequency` the reading). A run takes about 5 s for each vod.

| exit status | meaning |
|---|---|
| 0 | both readings hold |
| 1 | the servo left vod or the common mode more than 1 mV from its target, or the gain changes by more than 0.05 dB from a tenth of the frequency to the frequency |
| 2 | the bench cannot run: a file or variable is missing, the netlist lacks integ1, CMC or a pin that the bench drives, ngspice fails, complains or runs at another temperature, or a figure is missing from its output |

gaintk.sim.netedit holds the netlist edits: `expose` appends inner nets of one subcircuit
to its ports, and `split` moves one terminal of one instance onto a new net, so that a
stability bench can break a loop at a booster's input. Both read continuation lines and
refuse an unknown cell, net, instance or terminal.

tests/test_gain_compare.py runs both benches at ss through `signoff sim` and holds them
to within 1 dB at vod = 0 and at vod = -1 V. It is marked slow and takes about a minute;
`make test` runs it, and `pytest -m "not slow"` leaves it out while you work.

| corner | gain bench, vod = 0 | AC bench, vod = 0 | gain bench, pair nearest -1 V | AC bench, vod = -1 V |
|---|---|---|---|---|
| ss | 86.02 dB | 104.83 dB | 80.45 dB at -1.000 V | 82.25 dB |

The gain bench's figures come from `signoff run signoff/integ1.toml` and the AC bench's from
`signoff sim signoff/integ1.toml gain_ac --schematic`, both at commit 16c9616. The two methods do not agree within 1 dB at either reading. At vod = 0 the gain
bench reads 86.0 dB, its floor: a step of vid under 5 uV counts with the gain that one such
step would give, and the summing nodes keep about +/-10 uV of residue at the end of phase 1,
so the bench cannot resolve the boosted OTA's 105 dB. At vod = -1 V its least pair takes a
step of vid of about 9.5 uV, so a shift of 1 uV moves its figure by about 1 dB (81.37 dB on
the design point of commit 5a39191, with the AC bench at 82.27 dB). The test expects this
failure of its last assertion as miss:integ1_gain_two_methods in signoff/pending, and any
other failure, such as a missing figure, fails it outright. The gain bench samples each phase 1 half a
nanosecond before the last sample at 90 % of its high level, clear of the falling edge's
kick.

### Stability of the loops

The bench stability reads the phase margin of the integrator's loop and of the four gain
boosters' loops. It holds the OTA in phase 2: P2, P1B, P1DB, DP, DNB, EN and HOLDB high, the
other phases, PRE and HOLD low, the references and inputs at VCM, IBIAS at 10 uA and 1 pF on each
output. The sampling capacitors' bottom plates then sit on VREFP and VREFN at VCM, and the
integrating capacitors close the loop from OUTP and OUTN to SUMP and SUMN.

```
make integ1
signoff sim signoff/integ1.toml stability --schematic --corner ss
python3 -m gaintk.sim.stability_bench --netlist CELLS --header HEADER --dir FOLDER
```

| loop | broken at | T |
|---|---|---|
| main | GA and GB of XPAIR, off SUMP and SUMN | -(v(SUMP) - v(SUMN)) / (v(SUMP_BRK) - v(SUMN_BRK)) |
| bpp | IN of XBP1B, off FOLDP | -v(FOLDP) / v(FOLDP_BRK) |
| bpn | IN of XBP2B, off FOLDN | -v(FOLDN) / v(FOLDN_BRK) |
| bnp | IN of XBN1B, off SINKP | -v(SINKP) / v(SINKP_BRK) |
| bnn | IN of XBN2B, off SINKN | -v(SINKN) / v(SINKN_BRK) |

Each loop is broken in a run of its own, on a copy of the netlist in which `netedit.split`
moves the named terminals onto the new nets, and the other loops stay closed. A source of
0 V DC with an AC part joins each node to its new net, so the AC enters in series
(Middlebrook's voltage injection). This reads T where the moved input loads the node
lightly, as the MOS gates of the input pair and of the boosters do. The new nets, CMC and
the boosters' nodes become ports of the copy, so a deck reads only nets on its instance
line. A loop with negative feedback starts with T real and positive, and the script prints
T at the lowest frequency of each loop to show it.

For the closed-loop peaking, no loop is broken. An AC current goes into one cascode gate
pin at a time (GCP1, GCP2, GCN1, GCN2), and the response at the cascode's source is
proportional to T/(1 + T) of that booster's loop. gaintk.sim.stability takes from its peak
the margin of the second-order loop that peaks as much. The four runs add about 10 s to a
corner, so the peaking runs at every corner (`--no-peaking` leaves it out), but the loop
break is the method of record.

In phase 2 only capacitors reach SUMP, SUMN and CMC. The vod servo of gain_ac drives SUMP
and SUMN about VCM, and its common-mode servo drives CMC, each through a 1e21 H inductor.
The servos' filters have their corner at 1.6e-10 Hz, and each inductor is 6.3e24 ohm at
1 kHz, the lowest frequency read. With 1e15 H inductors at ss, making every inductor and
filter capacitor 100 times larger changed the main loop's T by less than 2e-9 anywhere in
the sweep; that check was not repeated at 1e21 H. Every run
must hold vod within 1 mV of 0 and the output common mode within 1 mV of VCM.

The script first finds the operating point in a deck of its own, op.sp, which takes ngspice
about 1500 iterations with gmin stepping. It then starts each of the nine other decks from
that point with .nodeset cards, so each converges in a few Newton steps, and a corner takes
about 30 s on one thread. The sweep runs from 1 kHz to 20 GHz at 100 points a decade
(`--start`, `--stop`, `--points`), since the boosters' resonances are only a few percent
wide. The script writes stability.txt (frequency, main, bpp, bpn, bnp, bnn) and peaking.txt
in the run's folder, runs gaintk.sim.stability on both and prints its figures: pm_NAME_deg
and fc_NAME_mhz for each loop, pm_booster_deg, pm_NAME_peak_deg and peak_NAME_db for each
booster, and pm_booster_peak_deg. gaintk.sim.acbench holds what this bench shares with
gain_ac: the held phases, the servos, the runs of ngspice and the reading of their logs.

| exit status | meaning |
|---|---|
| 0 | every loop crosses 1 once, every response falls 3 dB by the end of the sweep, and every figure is printed |
| 1 | a servo left vod or the common mode more than 1 mV from its target, or gaintk.sim.stability failed a loop or a response, so a figure is missing |
| 2 | the bench cannot run: a file or variable is missing, the netlist lacks integ1, a pin, an instance or a terminal that the bench breaks, ngspice fails, complains or runs at another temperature, or a run wrote no column or other frequencies |

The loops' margins are rows of the project's own (the main loop at least 60 degrees, each
booster loop at least 45 degrees), held by tests/test_own_rows.py at every corner. On the
committed schematic the loop break gives these margins at the first crossing of |T| = 1.

| corner | main | bpp and bpn | bnp and bnn | least booster by peaking |
|---|---|---|---|---|
| tt | 79.9 deg at 170.8 MHz | 52.3 deg at 241.4 MHz | 55.7 deg at 184.2 MHz | 47.0 deg |
| ss | 84.6 deg at 148.3 MHz | 54.1 deg at 212.5 MHz | 56.6 deg at 163.1 MHz | 49.3 deg |
| ff | 75.0 deg at 205.9 MHz | 50.8 deg at 274.0 MHz | 54.1 deg at 216.4 MHz | 45.0 deg |
| sf | 79.4 deg at 173.8 MHz | 50.7 deg at 246.6 MHz | 56.9 deg at 178.0 MHz | 44.7 deg |
| fs | 80.7 deg at 168.2 MHz | 54.1 deg at 234.5 MHz | 54.5 deg at 188.7 MHz | 49.5 deg |

Where |T| crosses 1 three times gaintk.sim.stability gives no margin, and the margin at the
first crossing is shown only as a reading. The main loop's second and third crossings come
from the boosters' resonance, which its T carries. At ff a current pulse into GCN1 of the
same static bench rings up at about 436 MHz, as the negative margin of bnp says.

Middlebrook's double injection, a current injected at the same break in a second run, gives
the exact T. At ss it puts the main loop's first crossing at 150.2 MHz with 85.1 deg, 5 deg
below the voltage injection, and moves the boosters' margins by about 1 deg (bpp 18.3 deg
at 326.0 MHz, bnp 28.6 deg at 383.8 MHz, where |T| stays near 1 over 330 to 400 MHz). Above
about 1 GHz the voltage injection's T levels off at -17 dB (main), -9 dB (bpp) and -5 dB
(bnp) instead of falling, which is the ratio of the node's impedance to the moved input's.

tests/test_stability_bench.py checks on the schematic that each deck breaks only its own
loop, at the named instance and terminals, and runs the bench on a stand-in cell of
transconductors whose five two-pole loops have margins known by hand (53.1, 38.8, 51.9,
65.6 and 30.7 deg); the bench reads them within 0.05 deg.

### Device voltages

No device of integ1 may see more than 1.95 V between two of its terminals in any bench,
which is the operating range of the kit's 1.8 V devices. signoff does not check voltages
across devices, and the benches probe only pins of the block, so the project holds this
row with a check of its own. It runs bench decks on the schematic with every node saved.
With no deck named, it runs every transient bench of signoff/integ1.toml at every corner
of the limits file and of signoff/integ1_crossings.toml, 54 runs in all:

```
make integ1
gaintk check voltages
gaintk check voltages designs/integ1/benches/settle.sp --corner ss,ss_cold
```

The check reads each deck and the files it includes, and follows the instance XDUT through
every subcircuit down to the kit's devices, naming each device and net as ngspice does
(xdut.xpair.xa on xdut.foldp, or the bench's own net for a pin). It then copies the deck
into a folder of its own under build/voltages (settle_ss_cold, or settle_ss_temp-40 with
an override). There the deck's `.lib` line is replaced by the corner's models, `.param vdd`
and `.temp` take the corner's values, the relative `.include` lines are made absolute,
`.save all` is added, and every terminal net is written with wrdata after the deck's own
analysis. ngspice runs with one thread, and as many runs as the machine has cores go at
once (`--jobs N`). Any deck in the form of the integrator's benches can be checked: one
`.lib sky130.lib.spice SECTION` line, one `.param vdd`, an instance XDUT and a control
block with one `tran`.

A corner is composed from the kit's own parameter files for fet, res and cap, as its
`.lib` sections are, so that ss takes high and ff low resistors and capacitors as the
specification says. `gaintk.pdk.sky130.corner_lines` writes them, and a test holds the
five nominal corners to the kit's own sections.

| corner | process | VDD | T | res and cap |
|---|---|---|---|---|
| tt, sf, fs | tt, sf, fs | 1.80 V | 27 C | nominal |
| ss | ss | 1.71 V | 85 C | high |
| ff | ff | 1.89 V | -40 C | low |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 85 C | low |
| ss_low_rc | ss | 1.71 V | 85 C | low |
| ff_high_rc | ff | 1.89 V | -40 C | high |

For each MOS device the check takes the largest absolute voltage over time across d-s,
g-s, g-d, d-b, s-b and g-b, and for each MIM capacitor the voltage across its plates.
peaks.txt in each run's folder lists every device. A single run prints its ten worst
devices. Several runs print the worst device of each bench and corner as it ends and
then this table, and all of them end with the worst of all and `device_peak_v = value`.

| column | meaning |
|---|---|
| bench, corner | the run |
| device | the device as ngspice names it, such as xdut.xbip.xn |
| pair | the terminals of the largest voltage, such as g-s or top-bot |
| time ns | time of the peak |
| volts | the peak |
| verdict | pass, or FAIL over the limit or where the run could not be scanned |

| exit status | meaning |
|---|---|
| 0 | every device of every run stays within the limit (`--limit`) |
| 1 | a device exceeds the limit |
| 2 | a run cannot be scanned: a deck, the schematic or the traces cannot be read, ngspice reports an error or a missing vector, the traces end before the transient's stop time, or a terminal has no trace |

gain_ac and stability are command benches that run their own AC analyses, so they are
not scanned, and the check says so. The full scan takes about 5 minutes on 8 cores and is
run outside CI. tests/test_voltages.py holds the row in CI on the settle bench at ff, where
the bottom plates reach their highest level. The figures of the full scan are in the report
First integrator on the schematic, section Voltages across the devices.

## Packages

Every package named in the plan is served from PyPI: klayout, jinja2, numpy, scipy,
spicelib, click, rich and pytest.
