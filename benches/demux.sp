agrrx 1:8 demux, PRBS7 at 8 Gb/s into the gearbox register

.param vdd=0.7 rfactor=1.0 cfactor=1.0 wirefactor=1.0
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.options klu

.include ../circuits/demux_stage.sp
.include ../circuits/demux.sp
* kit_cells.sp holds DFFHQNx1_ASAP7_75t_L from the kit's netlist with its M devices renamed
* to N for the OSDI model. ngspice looks for it beside the deck, then in its working folder.
.include kit_cells.sp

* CLOCK PHASES
* delay4 places the rising edges of ck4 after a data change at the source, lag2 places ck2
* after the ck4 edge whose bits it takes, and lag3 places ck1 after ck2 in the same way, all
* at the 50% point of the sources. The margin search moves a level and every slower one
* together through shift1..3.
.param delay4=192.5p lag2=85p lag3=85p
.param shift1=0 shift2=0 shift3=0
.param rise4={delay4+shift1}
.param rise2={rise4+250p+lag2+shift2}
.param rise1={rise2+500p+lag3+shift3}

* SUPPLIES
Vdemux vdd_demux 0 {vdd}
Vregister vdd_register 0 {vdd}

* DATA
* PRBS7 (x^7 + x^6 + 1, seed all ones), 125 ps a bit, 15 ps edges centred on the bit boundaries
Vdata data_source 0 PWL(
+ 0p {vdd/2} 7.5p {vdd} 867.5p {vdd} 882.5p 0 1617.5p 0 1632.5p {vdd} 1742.5p {vdd}
+ 1757.5p 0 2367.5p 0 2382.5p {vdd} 2617.5p {vdd} 2632.5p 0 3117.5p 0 3132.5p {vdd}
+ 3242.5p {vdd} 3257.5p 0 3367.5p 0 3382.5p {vdd} 3492.5p {vdd} 3507.5p 0 3867.5p 0
+ 3882.5p {vdd} 4367.5p {vdd} 4382.5p 0 4617.5p 0 4632.5p {vdd} 4742.5p {vdd} 4757.5p 0
+ 5117.5p 0 5132.5p {vdd} 5242.5p {vdd} 5257.5p 0 5367.5p 0 5382.5p {vdd} 5617.5p {vdd}
+ 5632.5p 0 5867.5p 0 5882.5p {vdd} 6242.5p {vdd} 6257.5p 0 6367.5p 0 6382.5p {vdd}
+ 6492.5p {vdd} 6507.5p 0 6617.5p 0 6632.5p {vdd} 6742.5p {vdd} 6757.5p 0 6992.5p 0
+ 7007.5p {vdd} 7617.5p {vdd} 7632.5p 0 7742.5p 0 7757.5p {vdd} 7867.5p {vdd} 7882.5p 0
+ 8367.5p 0 8382.5p {vdd} 8742.5p {vdd} 8757.5p 0 9117.5p 0 9132.5p {vdd} 9242.5p {vdd}
+ 9257.5p 0 9492.5p 0 9507.5p {vdd} 9617.5p {vdd} 9632.5p 0 9867.5p 0 9882.5p {vdd}
+ 10117.5p {vdd} 10132.5p 0 10242.5p 0 10257.5p {vdd} 10492.5p {vdd} 10507.5p 0 10617.5p 0
+ 10632.5p {vdd} 10742.5p {vdd} 10757.5p 0 10867.5p 0 10882.5p {vdd} 11117.5p {vdd}
+ 11132.5p 0 11242.5p 0 11257.5p {vdd} 11742.5p {vdd} 11757.5p 0 11867.5p 0 11882.5p {vdd}
+ 12117.5p {vdd} 12132.5p 0 12492.5p 0 12507.5p {vdd} 12742.5p {vdd} 12757.5p 0 12867.5p 0
+ 12882.5p {vdd} 12992.5p {vdd} 13007.5p 0 13242.5p 0 13257.5p {vdd} 13367.5p {vdd}
+ 13382.5p 0 13492.5p 0 13507.5p {vdd} 13867.5p {vdd} 13882.5p 0 13992.5p 0 14007.5p {vdd}
+ 14367.5p {vdd} 14382.5p 0 14617.5p 0 14632.5p {vdd} 14867.5p {vdd} 14882.5p 0 15117.5p 0
+ 15132.5p {vdd} 15242.5p {vdd} 15257.5p 0 15367.5p 0 15382.5p {vdd} 15492.5p {vdd}
+ 15507.5p 0 15617.5p 0 15632.5p {vdd} 15742.5p {vdd} 15757.5p 0 15867.5p 0 15875p {vdd/2}
+ ) r=0
Rdata data_source d 100

* CLOCKS
Vck4 ck4_source 0 PULSE(0 {vdd} {rise4-7.5p} 15p 15p 110p 250p)
Vck2 ck2_source 0 PULSE(0 {vdd} {rise2-7.5p} 15p 15p 235p 500p)
Vck1 ck1_source 0 PULSE(0 {vdd} {rise1-7.5p} 15p 15p 485p 1000p)
Rck4 ck4_source ck4 50
Rck2 ck2_source ck2 50
Rck1 ck1_source ck1 50

* DEMUX
Xdemux d ck4 ck2 ck1 q0 q1 q2 q3 q4 q5 q6 q7 vdd_demux 0 demux

* GEARBOX REGISTER
Xregister0 0 vdd_register ck1 q0 qn0 DFFHQNx1_ASAP7_75t_L
Xregister1 0 vdd_register ck1 q1 qn1 DFFHQNx1_ASAP7_75t_L
Xregister2 0 vdd_register ck1 q2 qn2 DFFHQNx1_ASAP7_75t_L
Xregister3 0 vdd_register ck1 q3 qn3 DFFHQNx1_ASAP7_75t_L
Xregister4 0 vdd_register ck1 q4 qn4 DFFHQNx1_ASAP7_75t_L
Xregister5 0 vdd_register ck1 q5 qn5 DFFHQNx1_ASAP7_75t_L
Xregister6 0 vdd_register ck1 q6 qn6 DFFHQNx1_ASAP7_75t_L
Xregister7 0 vdd_register ck1 q7 qn7 DFFHQNx1_ASAP7_75t_L

.control
set noaskquit

* COMPARED GROUPS
* Group g holds bits 8g to 8g+7 and leaves on the (g+1)th rising edge of ck1. The first
* groups start from the uic state and are never compared.
let first_group = 2
let last_group = 17
let search_last_group = 4
let search_steps = 8
let stop_time = (last_group + 3)*1n
let bits = 8*(last_group - first_group + 1)
let nbits = 8*last_group + 16

* RESULTS
let errors = 0
let register_errors = 0
let pattern_errors = 0
let measure_failures = 0
let search_range_errors = 0
let clk_to_q_ps_l1 = 0
let clk_to_q_ps_l2 = 0
let clk_to_q_ps_l3 = 0
let latency_ps = 0
let demux_current_ua = 0
let setup_ps_l1 = 0
let setup_ps_l2 = 0
let setup_ps_l3 = 0
let hold_ps_l1 = 0
let hold_ps_l2 = 0
let hold_ps_l3 = 0

* WORK VECTORS
* Declared before the first run so that later runs update them in place.
let bit = vector(nbits)
let edges = vector(3)
let failed = vector(3)
let low = vector(3)
let high = vector(3)
let trial = vector(3)
let limit = vector(3)
let half = 0
let sample = 0
let level = 0
let expected = 0
let worst = 0
let width = 0
let period = 0
let first_index = 0
let last_index = 0
let position = 0
let lower = 0
let choice = 0
let node = 0
let index = 0
let n = 0
let i = 0
let edge = 0
let first_edge = 0
let crossing = 0
let data_delay = 0
let data_edges = 0
let current = 0
let nominal_edge = 0
let run_stop = 0
let step = 0
let direction = 0
let value = 0

* Level L, position p is entry 2^L - 1 + p of this list.
set nodes = ( xdemux.bits0246 xdemux.bits1357 xdemux.bits04 xdemux.bits15 xdemux.bits26 xdemux.bits37 q0 q1 q2 q3 q4 q5 q6 q7 )
set clocks = ( ck4 ck2 ck1 )

* NOMINAL RUN
save v(data_source) v(d) v(ck4) v(ck2) v(ck1) v(vdd_demux) vdemux#branch
save v(xdemux.bits0246) v(xdemux.bits1357)
save v(xdemux.bits04) v(xdemux.bits15) v(xdemux.bits26) v(xdemux.bits37)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(qn0) v(qn1) v(qn2) v(qn3) v(qn4) v(qn5) v(qn6) v(qn7)
tran 1p $&stop_time 0 1p uic
let half = 0.5*mean(v(vdd_demux))

* EXPECTED BITS
* Read back from the source at each bit centre and checked against the PRBS7 recurrence
* b(n) = b(n-6) xor b(n-7), so that a damaged PWL list cannot pass.
let n = 0
while n < nbits
  let sample = n*125p + 62.5p
  meas tran level find v(data_source) at=$&sample > /dev/null
  let bit[n] = level gt half
  let n = n + 1
end
let n = 7
while n < nbits
  let pattern_errors = pattern_errors + abs(bit[n] - (bit[n-6] + bit[n-7] - 2*bit[n-6]*bit[n-7]))
  let n = n + 1
end

* BIT ERRORS
* Outputs are read mid-period after their ck1 edge, the register one period later.
meas tran first_edge when v(ck1)=$&half rise=1 > /dev/null
let nominal_edge = first_edge
if first_edge + (last_group + 1.6)*1n gt stop_time
  let measure_failures = measure_failures + 1
end
let n = first_group
while n <= last_group
  foreach k 0 1 2 3 4 5 6 7
    let sample = first_edge + n*1n + 500p
    meas tran level find v(q$k) at=$&sample > /dev/null
    let errors = errors + abs((level gt half) - bit[8*n + $k])
    let sample = sample + 1n
    meas tran level find v(qn$k) at=$&sample > /dev/null
    let register_errors = register_errors + abs((level lt half) - bit[8*n + $k])
  end
  let n = n + 1
end

* DATA PIN DELAY
* Mean delay from the source to the d pin, taken as the start of every bit at d.
let n = 8*first_group
while n < 8*(last_group + 1)
  if bit[n] ne bit[n - 1]
    let sample = n*125p - 30p
    let crossing = 1
    meas tran crossing when v(d)=$&half td=$&sample cross=1 > /dev/null
    if crossing gt stop_time
      let measure_failures = measure_failures + 1
    end
    let data_delay = data_delay + crossing - n*125p
    let data_edges = data_edges + 1
  end
  let n = n + 1
end
let data_delay = data_delay/max(data_edges, 1)

* CLOCK TO OUTPUT AND LATENCY
* Level L releases bit 2^L*i + p on the (i+1)th rising edge of its clock. Every output
* change on a compared edge is timed from that clock pin, and at level 3 also from the
* start of its bit at d.
foreach stage 1 2 3
  let width = 2^$stage
  let period = 125p*width
  let first_index = first_group*8/width
  let last_index = (last_group + 1)*8/width - 1
  let worst = 0
  meas tran first_edge when v($clocks[$stage])=$&half rise=1 > /dev/null
  let position = 0
  while position < width
    let node = width - 1 + position
    set which = $&node
    set name = $nodes[$which]
    let i = first_index
    while i <= last_index
      let index = width*i + position
      if bit[index] ne bit[index - width]
        let edge = first_edge + i*period
        let crossing = 1
        meas tran crossing when v($name)=$&half td=$&edge cross=1 > /dev/null
        if crossing gt stop_time
          let measure_failures = measure_failures + 1
        end
        let worst = max(worst, crossing - edge)
        if $stage = 3
          let latency_ps = max(latency_ps, 1e12*(crossing - index*125p - data_delay))
        end
      end
      let i = i + 1
    end
    let position = position + 1
  end
  if $stage = 1
    let clk_to_q_ps_l1 = 1e12*worst
  end
  if $stage = 2
    let clk_to_q_ps_l2 = 1e12*worst
  end
  if $stage = 3
    let clk_to_q_ps_l3 = 1e12*worst
  end
end

* SUPPLY CURRENT
meas tran current avg vdemux#branch from=3n to=$&stop_time > /dev/null
let demux_current_ua = -1e6*current

* STOP ON A BAD RUN
* The margin search is long, so a damaged stimulus or a missing edge ends the deck here.
if pattern_errors > 0
  echo demux bench: the data source is not PRBS7
  quit 1
end
if measure_failures > 0
  echo demux bench: an expected output or data edge was not found
  quit 1
end

* MARGIN SEARCH
* A level's clock is moved together with the slower clocks, so only its own input timing
* changes. A level fails when an output differs from what the level before it held at the
* matching edge (level 1: from the source), so the three levels are bisected in the same
* runs. The first run of each side sits at the limit and must fail at every level.
foreach side -1 1
  let direction = $side
  if direction < 0
    let limit[0] = 100p
    let limit[1] = 160p
    let limit[2] = 160p
  else
    let limit[0] = 100p
    let limit[1] = 320p
    let limit[2] = 640p
  end
  let low = 0*limit
  let high = limit
  let step = 0
  while step <= search_steps
    if step = 0
      let trial = limit
    else
      let trial = 0.5*(low + high)
    end
    let value = direction*trial[0]
    alterparam shift1 = $&value
    let value = direction*trial[1]
    alterparam shift2 = $&value
    let value = direction*trial[2]
    alterparam shift3 = $&value
    reset
    let run_stop = nominal_edge + direction*(trial[0] + trial[1] + trial[2]) + search_last_group*1n + 600p
    save v(ck4) v(ck2) v(ck1)
    save v(xdemux.bits0246) v(xdemux.bits1357)
    save v(xdemux.bits04) v(xdemux.bits15) v(xdemux.bits26) v(xdemux.bits37)
    save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
    tran 1p $&run_stop 0 1p uic

    foreach stage 1 2 3
      let width = 2^$stage
      let period = 125p*width
      let first_index = first_group*8/width
      let last_index = (search_last_group + 1)*8/width - 1
      meas tran first_edge when v($clocks[$stage])=$&half rise=1 > /dev/null
      let edges[$stage - 1] = first_edge
      let failed[$stage - 1] = 0
      let position = 0
      while position < width
        let node = width - 1 + position
        set which = $&node
    set name = $nodes[$which]
        let lower = position % (width/2)
        let choice = floor(position/(width/2))
        let node = width/2 - 1 + lower
        set which = $&node
        set below = $nodes[$which]
        let i = first_index
        while i <= last_index
          let sample = first_edge + (i + 0.5)*period
          meas tran level find v($name) at=$&sample > /dev/null
          if $stage = 1
            let expected = bit[width*i + position]
          else
            let sample = edges[$stage - 2] + (2*i + choice + 0.5)*period/2
            meas tran expected find v($below) at=$&sample > /dev/null
            let expected = expected gt half
          end
          if (level gt half) ne expected
            let failed[$stage - 1] = 1
          end
          let i = i + 1
        end
        let position = position + 1
      end
    end

    if step = 0
      let search_range_errors = search_range_errors + 3 - failed[0] - failed[1] - failed[2]
    else
      let high = failed*trial + (1 - failed)*high
      let low = (1 - failed)*trial + failed*low
    end
    destroy all
    let step = step + 1
  end
  if direction < 0
    let setup_ps_l1 = 1e12*low[0]
    let setup_ps_l2 = 1e12*low[1]
    let setup_ps_l3 = 1e12*low[2]
  else
    let hold_ps_l1 = 1e12*low[0]
    let hold_ps_l2 = 1e12*low[1]
    let hold_ps_l3 = 1e12*low[2]
  end
end

* FIGURES
if search_range_errors > 0
  echo demux bench: a level still passed at the limit of its margin search
  quit 1
end
print bits errors register_errors
print clk_to_q_ps_l1 clk_to_q_ps_l2 clk_to_q_ps_l3 latency_ps demux_current_ua
print setup_ps_l1 setup_ps_l2 setup_ps_l3 hold_ps_l1 hold_ps_l2 hold_ps_l3
.endc
.end
