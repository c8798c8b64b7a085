* Non-overlapping clock generator
.subckt clockgen CK BIT P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB gate_delay=0.2n phid_delay=0.4n

* switch the bridges at half supply
.model receiver adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={gate_delay} fall_delay={gate_delay})
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

* time the gates and the delay elements
.model gate_buffer d_buffer(rise_delay={gate_delay} fall_delay={gate_delay})
.model gate_inverter d_inverter(rise_delay={gate_delay} fall_delay={gate_delay})
.model gate_nor d_nor(rise_delay={gate_delay} fall_delay={gate_delay})
.model delay_buffer d_buffer(rise_delay={phid_delay} fall_delay={phid_delay})
.model delay_and d_and(rise_delay={phid_delay} fall_delay={phid_delay})

* read the clock and the bit
Areceive [CK BIT] [clock bit] receiver
Aclock_true clock clock_true gate_buffer
Aclock_bar clock clock_bar gate_inverter
Abit_bar bit bit_bar gate_inverter

* cross-couple the phases through the delayed phases
Aphase1 [clock_bar phase2_late] phase1 gate_nor
Aphase2 [clock_true phase1_late] phase2 gate_nor
Aphase1_late phase1 phase1_late delay_buffer
Aphase2_late phase2 phase2_late delay_buffer

* gate the delayed phase 2 with the bit
* The AND gates are delay elements of their own, so that DP and DN switch with P2D and
* phase 1 waits for them through phase2_late. BIT must hold while P2 is high.
Aplus [phase2 bit] plus delay_and
Aminus [phase2 bit_bar] minus delay_and

* drive each output and its complement from one node
Aout_p1 phase1 out_p1 gate_buffer
Aout_p1b phase1 out_p1b gate_inverter
Aout_p1d phase1_late out_p1d gate_buffer
Aout_p1db phase1_late out_p1db gate_inverter
Aout_p2 phase2 out_p2 gate_buffer
Aout_p2b phase2 out_p2b gate_inverter
Aout_p2d phase2_late out_p2d gate_buffer
Aout_p2db phase2_late out_p2db gate_inverter
Aout_dp plus out_dp gate_buffer
Aout_dpb plus out_dpb gate_inverter
Aout_dn minus out_dn gate_buffer
Aout_dnb minus out_dnb gate_inverter
Adrive [out_p1 out_p1b out_p1d out_p1db out_p2 out_p2b out_p2d out_p2db out_dp out_dpb out_dn out_dnb]
+ [P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB] driver
.ends clockgen

* The same generator with its phases gated by RUN: while RUN is low every phase is low and
* every complement high, as in power-down with the clocks stopped.
.subckt clockgen_run CK BIT RUN P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB gate_delay=0.2n phid_delay=0.4n
XFREE CK BIT F1 F1B F1D F1DB F2 F2B F2D F2DB FDP FDPB FDN FDNB clockgen gate_delay={gate_delay} phid_delay={phid_delay}
.model run_receiver adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model run_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
.model run_and d_and(rise_delay=1p fall_delay=1p)
.model run_nand d_nand(rise_delay=1p fall_delay=1p)
Areceive_run [RUN F1 F1D F2 F2D FDP FDN] [run phase1 phase1d phase2 phase2d plus minus] run_receiver
Agate_p1 [phase1 run] out_p1 run_and
Agate_p1b [phase1 run] out_p1b run_nand
Agate_p1d [phase1d run] out_p1d run_and
Agate_p1db [phase1d run] out_p1db run_nand
Agate_p2 [phase2 run] out_p2 run_and
Agate_p2b [phase2 run] out_p2b run_nand
Agate_p2d [phase2d run] out_p2d run_and
Agate_p2db [phase2d run] out_p2db run_nand
Agate_dp [plus run] out_dp run_and
Agate_dpb [plus run] out_dpb run_nand
Agate_dn [minus run] out_dn run_and
Agate_dnb [minus run] out_dnb run_nand
Adrive [out_p1 out_p1b out_p1d out_p1db out_p2 out_p2b out_p2d out_p2db out_dp out_dpb out_dn out_dnb]
+ [P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB] run_driver
.ends clockgen_run
