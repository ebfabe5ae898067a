* Mosprism macro with its offset search and bench sources

* macro
.include $ROOT/ip/mosprism_rx.spice
xrx vdda vddd 0 rfin loip loin loqp loqn ibias outp outn
+ hdr_en cmp_en half trim0 trim1 trim2 trim3 trim4 trim5 dec mosprism_rx

.include $ROOT/benches/ibias.inc

* routed offset search's timing, at slow with the 5% derate
* Every output changes t_logic after a CLK edge, and DEC must reach its pin t_dec_lead ahead of
* the edge that takes it (input path and setup, less the capture clock's latency). The flow's
* rows hold the routed logic to both.
.param t_logic=1n t_dec_lead=0.5n

* CAL_DONE after EN, 22 clock edges and t_logic, which the decks place their tones and windows from
.param t_cal=108.5n

* clock and enable through 50 ohm with 50 ps edges
* The first edge comes half a period after EN, so every deck puts EN at the same clock phase.
vclk clk_src 0 pulse(0 {vddd} {t_en+2.5n} 50p 50p 2.45n 5n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vddd})
ren en_src en 50

.include $ROOT/benches/lo_running.inc

* RF from 50 ohm with 30 fF of wire at the pin
rrfsrc rf_src rfin 50
crfwire rfin 0 30f

.include $ROOT/benches/out_load.inc

* offset search, co-simulated through Verilator
* Bridges get 10 ps and 50 ps edges, because XSPICE defaults to 1 ns. DEC's bridge is later than
* the clock's by t_dec_lead, so a decision counts only if it leads the edge by that much.
* d_cosim maps each bracket list from the MSB down.
ain [en clk] [en_d clk_d] to_digital
.model to_digital adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
adec [dec] [dec_d] dec_to_digital
.model dec_to_digital adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay={t_dec_lead+10p} fall_delay={t_dec_lead+10p})
asearch [dec_d en_d clk_d] [hdr_en_d cmp_en_d cal_done_d half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] search
.model search d_cosim (simulation="$ROOT/build/rtl/offset_search.so" delay={t_logic})
aout [hdr_en_d cmp_en_d cal_done_d half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [hdr_en cmp_en cal_done half trim5 trim4 trim3 trim2 trim1 trim0] to_analog
.model to_analog dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f t_rise=50p t_fall=50p)
