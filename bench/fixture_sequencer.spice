* Clock and reset sequencer for the fixture, co-simulated through d_cosim

* RESET PINS
* Delay 0 starts the reset on the clock edge after the synchronised crossing.
* Width 7; the README's reset paragraph says why no shorter width is used.
* A deck that runs without the reset sets its own width of 0.
.param delay=0
.param reset_width=7
.csparam reset_cycles={reset_width}

* CLOCK AND SEQUENCER PINS
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclock clock_source clock 50
cclock clock 0 5f
vreset reset_n 0 pwl(0 0 3n 0 3.1n {vdd})
vdelay3 delay3 0 {vdd*(floor(delay/8)-2*floor(delay/16))}
vdelay2 delay2 0 {vdd*(floor(delay/4)-2*floor(delay/8))}
vdelay1 delay1 0 {vdd*(floor(delay/2)-2*floor(delay/4))}
vdelay0 delay0 0 {vdd*(delay-2*floor(delay/2))}
vwidth3 width3 0 {vdd*(floor(width/8)-2*floor(width/16))}
vwidth2 width2 0 {vdd*(floor(width/4)-2*floor(width/8))}
vwidth1 width1 0 {vdd*(floor(width/2)-2*floor(width/4))}
vwidth0 width0 0 {vdd*(width-2*floor(width/2))}

* SEQUENCER CO-SIMULATION
* d_cosim takes a vector most significant bit first.
abridge_in [width3 width2 width1 width0 delay3 delay2 delay1 delay0 cmp_upper reset_n clock]
+ [d_width3 d_width2 d_width1 d_width0 d_delay3 d_delay2 d_delay1 d_delay0 d_cmp_upper d_reset_n d_clock] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asequencer [d_width3 d_width2 d_width1 d_width0 d_delay3 d_delay2 d_delay1 d_delay0 d_cmp_upper d_reset_n d_clock]
+ [d_mask d_rst_shaper d_rst_amp] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=150p
abridge_out [d_mask d_rst_shaper d_rst_amp] [mask_cell rst_shaper_cell rst_amp_cell] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Output resistance of the sequencer's standard-cell drivers
rmask mask_cell mask 500
rrst_shaper rst_shaper_cell rst_shaper 500
rrst_amp rst_amp_cell rst_amp 500
