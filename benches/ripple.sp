* Supply ripple testbench: slave half-line and output buffer

.include strobe_load.sp

.param period=250p
* ripple_sign is 0 for the clean run, 1 for the crest and -1 for the trough, which
* fall on ripple_at, the clock edge of the middle one of five measured cycles.
* receiver_sign puts the same extreme on the receiver as well.
.param first_cycle=4 ripple_pp=14m ripple_freq=50meg ripple_sign=0 receiver_sign=0
.param ripple_at={(first_cycle + 2)*period} ripple_phase={90 - 360*ripple_freq*ripple_at}
.csparam period=250p first_cycle={first_cycle}

* supplies: rippled for the slave half-line and buffer, clean for the rest
* The supplies ramp up from zero with GATE low, as in the core. A start from an
* operating point with GATE high found no solution at tt, because the code
* latches are then closed and hold whatever state the solver leaves them in.
Vdd vdd 0 PWL(0 0 100p {vdd})
Vddl vddl 0 PWL(0 0 100p {vdd})
V_ripple vddr vdd SIN(0 {ripple_sign*ripple_pp/2} {ripple_freq} 0 0 {ripple_phase})
V_receiver vdd_receiver vdd SIN(0 {receiver_sign*ripple_pp/2} {ripple_freq} 0 0 {ripple_phase})

* GATE is clean, as the controller drives it in the core. Tied to the rippled
* supply it put its driver on the ripple and added 0.11 ps at ss. It rises while
* CLKI is low at every corner, so the edge at 500 ps is the first to pass the
* slave and passes whole.
V_gate gate 0 PWL(0 0 420p 0 440p {vdd})

* forwarded clock, 4.0 GHz
V_clk clk_source 0 PULSE(0 {vdd} 0 20p 20p {period/2-20p} {period})
R_clk clk_source clk {50*res_scale}
X_rx clk clki vdd_receiver 0 receiver
Cw_clki clki 0 {cwire*cap_scale}

* other CLKI taps: line A input stage and the samplers
X_line_a clki vdd line_a vdd 0 std_stage
X_load_line_a 0 vdd line_a line_a_n INVx1_ASAP7_75t_R
Cw_line_a line_a 0 {cwire*cap_scale}
Cw_line_a_n line_a_n 0 {cwire*cap_scale}
X_samplers clki 0 0 0 sq 0 0 harm late early vdd 0 vote_samplers
Cw_harm harm 0 {cwire*cap_scale}
Cw_late late 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}

* slave half-line, coarse 2 and fine 12, near 62.5 ps at ss
X_slave clki sq gate 0 vddr 0 0 0 0 vddr vddr 0 0 vddr 0 half_line
Cw_sq sq 0 {cwire*cap_scale}

* SQ load as on a master half-line: buffer, the samplers' dummy flop above,
* and a retimer clock stage
X_buffer sq strobe vddr 0 out_buffer
X_retimer_ck sq vdd retimer_ck vdd 0 std_stage
X_load_retimer_ck 0 vdd retimer_ck retimer_ck_n INVx1_ASAP7_75t_R
Cw_retimer_ck retimer_ck 0 {cwire*cap_scale}
Cw_retimer_ck_n retimer_ck_n 0 {cwire*cap_scale}

* strobe wire and read samplers
X_load strobe vddl 0 strobe_load
Cw_strobe strobe 0 {cwire*cap_scale}

* The 50 MHz ripple is quasi-static to the path (the supply moves by 0.3 mV at
* most during one path delay), so the crest and the trough bound the spread.
* Simulating the 10 ns between them would triple the run, so the deck runs the path
* from power-up on a clean supply, and with the crest and then the trough on the
* middle one of five measured cycles, where the supply is within 0.09 mV of its
* extreme. All runs measure the same cycles at 200 steps a cycle, so the clean
* spread is taken over the cycles that the ripple runs measure. It is mostly the
* slow drift after power-up.
* The crest and the trough are then run again with the receiver on the rippled
* supply too. The receiver shares the supply in the core and the loop cannot
* correct it, but the specification's figure leaves it out, so these runs feed
* jitter_receiver_pp_ps alone. They measure from the clock source, because the
* receiver's own delay moves CLKI.

.control
set num_threads=1
set clean_low = 1
set clean_high = 0
set clean_clock_low = 1
set clean_clock_high = 0
set ripple_low = 1
set ripple_high = 0
set receiver_low = 1
set receiver_high = 0
set slave_low = 1
set slave_high = 0
set clean_cycles = 0
set ripple_cycles = 0
set receiver_cycles = 0
set missing = 0
set receiver_missing = 0
foreach receiver 0 1
  foreach sign 0 1 -1
    if $receiver = 0 or $sign ne 0
      alterparam ripple_sign = $sign
      alterparam receiver_sign = 0
      if $receiver = 1
        alterparam receiver_sign = $sign
      end
      reset
      let stop = (first_cycle + 4)*period + 200p
      tran 1.25p $&stop 0 1.25p uic
      let vh = 0.5*vecmax(v(vdd))

      * delay of each measured cycle to the far end of the strobe wire, from CLKI
      * rising at the half-line and from the clock source
      let low = 1
      let high = 0
      let clock_low = 1
      let clock_high = 0
      let slave_low = $slave_low
      let slave_high = $slave_high
      let lost = 0
      let cycle = first_cycle
      repeat 5
        let t_from = (cycle - 0.25)*period
        let t_clock = -1
        let t_in = -1
        let t_out = -1
        let t_sq = -1
        meas tran t_clock when v(clk_source)=$&vh rise=1 td=$&t_from
        meas tran t_in when v(clki)=$&vh rise=1 td=$&t_from
        meas tran t_out when v(x_load.far)=$&vh rise=1 td=$&t_in
        meas tran t_sq when v(sq)=$&vh rise=1 td=$&t_in
        let lost = lost + (t_clock lt 0) + (t_in lt 0) + (t_out lt t_in) + (t_sq lt t_in)
        let delay = t_out - t_in
        let clock_delay = t_out - t_clock
        let slave = t_sq - t_in
        if delay lt low
          let low = delay
        end
        if delay gt high
          let high = delay
        end
        if clock_delay lt clock_low
          let clock_low = clock_delay
        end
        if clock_delay gt clock_high
          let clock_high = clock_delay
        end
        if $sign ne 0 and $receiver = 0
          if slave lt slave_low
            let slave_low = slave
          end
          if slave gt slave_high
            let slave_high = slave
          end
        end
        let cycle = cycle + 1
      end
      set slave_low = $&slave_low
      set slave_high = $&slave_high

      if $receiver = 0
        let lost = lost + $missing
        set missing = $&lost
      else
        let lost = lost + $receiver_missing
        set receiver_missing = $&lost
      end

      if $sign = 0
        set clean_low = $&low
        set clean_high = $&high
        set clean_clock_low = $&clock_low
        set clean_clock_high = $&clock_high
        let count = $clean_cycles + 5
        set clean_cycles = $&count
        * slave delay at the code, from the last clean cycle
        set slave_delay = $&slave
      end
      if $sign ne 0 and $receiver = 0
        if low < $ripple_low
          set ripple_low = $&low
        end
        if high > $ripple_high
          set ripple_high = $&high
        end
        let count = $ripple_cycles + 5
        set ripple_cycles = $&count
      end
      if $receiver = 1
        if clock_low < $receiver_low
          set receiver_low = $&clock_low
        end
        if clock_high > $receiver_high
          set receiver_high = $&clock_high
        end
        let count = $receiver_cycles + 5
        set receiver_cycles = $&count
      end
    end
  end
end

let clean_pp_ps = 1e12*($clean_high - $clean_low)
let ripple_pp_ps = 1e12*($ripple_high - $ripple_low)
let jitter_pp_ps = ripple_pp_ps - clean_pp_ps
let clean_clock_pp_ps = 1e12*($clean_clock_high - $clean_clock_low)
let jitter_receiver_pp_ps = 1e12*($receiver_high - $receiver_low) - clean_clock_pp_ps
let slave_ripple_pp_ps = 1e12*($slave_high - $slave_low)
let path_delay_ps = 1e12*$clean_low
let slave_delay_ps = 1e12*$slave_delay
echo "clean_cycles = $clean_cycles"
echo "ripple_cycles = $ripple_cycles"
echo "receiver_cycles = $receiver_cycles"
echo "slave_delay_ps = $&slave_delay_ps"
echo "path_delay_ps = $&path_delay_ps"
echo "clean_pp_ps = $&clean_pp_ps"
echo "slave_ripple_pp_ps = $&slave_ripple_pp_ps"
if $missing = 0
  echo "jitter_pp_ps = $&jitter_pp_ps"
else
  echo "jitter_pp_ps = failed"
end
if $missing = 0 and $receiver_missing = 0
  echo "jitter_receiver_pp_ps = $&jitter_receiver_pp_ps"
else
  echo "jitter_receiver_pp_ps = failed"
end
.endc

.end
