* Integrator's power sequencer
.subckt sequencer REQ P1 IBON EN ENB PRE HOLD HOLDB t_bias=60n t_release=40n gate_delay=0.2n

* switch the bridges at half supply
* The input bridge takes the least delay that the model allows (1 ps), so that the gates
* and flip-flops alone set the delays of the sequence.
.model receiver adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

* time the gates, the stages and the timers
* A flip-flop adds its clock or reset delay to its output delay, so each takes half a gate delay.
.model gate_or d_or(rise_delay={gate_delay} fall_delay={gate_delay})
.model gate_nor d_nor(rise_delay={gate_delay} fall_delay={gate_delay})
.model stage d_dff(clk_delay={gate_delay/2} set_delay={gate_delay/2} reset_delay={gate_delay/2}
+ rise_delay={gate_delay/2} fall_delay={gate_delay/2} ic=0)
.model bias_timer d_buffer(rise_delay={t_bias} fall_delay={gate_delay})
.model release_timer d_buffer(rise_delay={t_release} fall_delay={gate_delay})

* read the request and phase 1
Areceive [REQ P1] [request phase1] receiver

* release the precharge at the first phase 1 that comes t_bias after the request
* Both stages are held in reset while the request is low, so the operating point and the
* first instant of a transient already hold the power-down levels. A timer drops its
* pending rise when its input falls first, so a short request leaves no release behind.
Abias_timer request bias_ready bias_timer
Apre_stage bias_ready phase1 null ~request pre_released pre_held stage

* release the summing nodes at the first phase 1 that comes t_release after that
Arelease_timer pre_released release_ready release_timer
Ahold_stage release_ready phase1 null ~request hold_released hold_held stage

* keep the bias on while the request is high or the integrator is released
Aawake [request hold_released] awake gate_or
Aasleep [request hold_released] asleep gate_nor

* drive the outputs from 0 to vdd
Adrive [awake awake asleep pre_held hold_held hold_released] [IBON EN ENB PRE HOLD HOLDB] driver
.ends sequencer
