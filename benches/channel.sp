agrrx board channel: SDD21, one-UI pulse and step response
.include $ROOT/benches/parts/board_channel.sp

* AC AND PULSE PATH
* 1 V differential source, 50 ohm per leg at both ends
Vpulsep srcp 0 dc 0 ac 0.5 pulse(0 0.5 100p 20p 20p 42.5p 100n)
Vpulsen srcn 0 dc 0 ac 0.5 180 pulse(0 -0.5 100p 20p 20p 42.5p 100n)
Rsrcp srcp inp 50
Rsrcn srcn inn 50
Xpulse inp inn outp outn board_channel
Rloadp outp 0 50
Rloadn outn 0 50

* STEP PATH
Vstepp stepsrcp 0 dc 0 pulse(0 0.5 100p 20p 20p 100n 200n)
Vstepn stepsrcn 0 dc 0 pulse(0 -0.5 100p 20p 20p 100n 200n)
Rstepsrcp stepsrcp stepinp 50
Rstepsrcn stepsrcn stepinn 50
Xstep stepinp stepinn stepoutp stepoutn board_channel
Rsteploadp stepoutp 0 50
Rsteploadn stepoutn 0 50

.options noinit

.control
set wr_singlescale
set wr_vecnames

* 25 MHz steps give a 40 ns record for the inverse FFT
ac lin 2561 0 64g
let source_re = real(v(srcp) - v(srcn))
let source_im = imag(v(srcp) - v(srcn))
let load_re = real(v(outp) - v(outn))
let load_im = imag(v(outp) - v(outn))
wrdata channel_ac.txt source_re source_im load_re load_im
let sdd21 = 2 * (v(outp) - v(outn)) / (v(srcp) - v(srcn))
meas ac sdd21_8g_db find vdb(sdd21) at=8g
let dc_gain = real(sdd21[0]) / 2

tran 1p 10n 0 1p
rusage time
let pulse_source = v(srcp) - v(srcn)
let pulse_load = v(outp) - v(outn)
let step_source = v(stepsrcp) - v(stepsrcn)
let step_load = v(stepoutp) - v(stepoutn)
wrdata channel_tran.txt pulse_source pulse_load step_source step_load

* The settled level comes from the dc point, because the step is still rising at 10 ns
let step_half = ac1.dc_gain / 2
meas tran step_delay trig step_source val=0.5 rise=1 targ step_load val=$&step_half rise=1
let step_delay_ns = step_delay * 1e9
print step_delay_ns
.endc
.end
