agrrx clock divider estimate: 8 GHz to 4, 2 and 1 GHz and the 500 MHz word clock, buffered into the demux clock pins

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include $ROOT/circuits/demux_stage.sp
.temp 25
.param vdd=0.7 rfactor=1.0 cfactor=1.0 wirefactor=1.0
.csparam vsupply = {vdd}

* INVERTER
* Closes each divider's toggle loop and builds the buffers. The lane has no
* such block, so it lives in this deck only.
.subckt divider_inverter a y vdd vss nfin=1
Nn y a vss vss nmos_lvt l=20n nfin={nfin} $ p and n fins are about equally strong
Np y a vdd vdd pmos_lvt l=20n nfin={nfin} $ matches the n side
Cw y vss {0.15f*wirefactor}
.ends divider_inverter

* SUPPLIES
* Divider, buffers and demux loads each have their own supply, so that the
* divider and buffer power exclude what the loads draw inside. The loads'
* internal clock buffers are in the demux bench's current already.
Vdiv vdddiv 0 PWL(0 0 200p {vdd})
Vbuf vddbuf 0 PWL(0 0 200p {vdd})
Vload vddload 0 PWL(0 0 200p {vdd})

* 8 GHZ SOURCE, 50 OHM, 15 PS EDGES
Vck8 ck8s 0 PULSE(0 {vdd} 100p 15p 15p 47.5p 125p)
Rck8 ck8s ck8 50

* DIVIDERS
* A demux_stage whose input is its own inverted q0 toggles q0 after every
* rising clock edge. Its q1 toggles as well, so the stage costs more than a
* plain toggle flip-flop would, and the estimate errs high.
Xdiv4 d4 ck8 q4 spare4 vdddiv 0 demux_stage
Xinv4 q4 d4 vdddiv 0 divider_inverter
Xdiv2 d2 ck4 q2 spare2 vdddiv 0 demux_stage
Xinv2 q2 d2 vdddiv 0 divider_inverter
Xdiv1 d1 ck2 q1 spare1 vdddiv 0 demux_stage
Xinv1 q1 d1 vdddiv 0 divider_inverter
Xdivw dw ck1 qw sparew vdddiv 0 demux_stage
Xinvw qw dw vdddiv 0 divider_inverter

* BUFFERS
* Two inverters a clock, the second sized for its net at a fanout of about 4.
Xbuf4a q4 b4 vddbuf 0 divider_inverter nfin=2
Xbuf4b b4 ck4 vddbuf 0 divider_inverter nfin=6
Xbuf2a q2 b2 vddbuf 0 divider_inverter nfin=2
Xbuf2b b2 ck2 vddbuf 0 divider_inverter nfin=8
Xbuf1a q1 b1 vddbuf 0 divider_inverter nfin=3
Xbuf1b b1 ck1 vddbuf 0 divider_inverter nfin=12
Xbufwa qw bw vddbuf 0 divider_inverter nfin=2
Xbufwb bw ckw vddbuf 0 divider_inverter nfin=4

* DEMUX CLOCK PINS
* Level 1 of both streams on ck4, level 2 on ck2 and level 3 on ck1, as in
* rx_lane. The word clock goes to the logic, whose clock tree is not counted.
Xload4 0 ck4 l4a l4b vddload 0 demux_stage m=2
Xload2 0 ck2 l2a l2b vddload 0 demux_stage m=4
Xload1 0 ck1 l1a l1b vddload 0 demux_stage m=8

* ROUTES
* 20 um of clock wire a net at 0.1445 fF/um (the platform's clock RC setting),
* from the divider beside the demux to its stages.
Cr4 ck4 0 {2.9f*cfactor*wirefactor}
Cr2 ck2 0 {2.9f*cfactor*wirefactor}
Cr1 ck1 0 {2.9f*cfactor*wirefactor}
Crw ckw 0 {2.9f*cfactor*wirefactor}
Cspare4 spare4 0 {0.15f*wirefactor}
Cspare2 spare2 0 {0.15f*wirefactor}
Cspare1 spare1 0 {0.15f*wirefactor}
Csparew sparew 0 {0.15f*wirefactor}

.options klu
.control
set noaskquit
tran 0.5p 8n 0 1p uic
rusage time
let failures = 0
let half = vsupply / 2

* DIVISION
* Rising edges in the 4 ns window, two word-clock periods: 16, 8, 4 and 2 are due.
compose due values 16 8 4 2
let index = 0
foreach net ck4 ck2 ck1 ckw
  let edges = 0
  let m = 1
  while m lt 40
    let crossing = -1
    meas tran crossing when v($net)=$&half rise=$&m from=4n to=8n
    if crossing lt 0
      break
    end
    let edges = edges + 1
    let m = m + 1
  end
  echo "edges_$net = $&edges"
  if edges ne due[index]
    echo "error: $net does not divide by two"
    let failures = failures + 1
  end
  let index = index + 1
end

* POWER, 4 TO 8 NS
let divider = 1
let buffer = 1
meas tran divider avg i(vdiv) from=4n to=8n
meas tran buffer avg i(vbuf) from=4n to=8n
let source_power = -v(ck8s) * i(vck8)
let input = 1
meas tran input avg source_power from=4n to=8n
let divider_uw = -1e6 * divider * vsupply
let buffer_uw = -1e6 * buffer * vsupply
let input_uw = 1e6 * input
let total_uw = divider_uw + buffer_uw + input_uw
let energy_pj = total_uw * 1e-6 / 16e9 * 1e12
echo "divider_uw = $&divider_uw"
echo "buffer_uw = $&buffer_uw"
echo "input_uw = $&input_uw"
echo "total_uw = $&total_uw"
echo "energy_pj = $&energy_pj"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc
.end
