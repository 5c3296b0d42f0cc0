* Mismatch bench: the detector's one decision a frame, searched over FB's lateness at REF

* The bench script sets period, frame_cycles, startup, center, first_step, resolution,
* frames_max, first_edge, window_delay and max_step. Lateness values are in ps.
.csparam supply={vdd}
.csparam period={period}
.csparam high_time={period/2-20p}
.csparam frame_cycles={frame_cycles}
.csparam startup={startup}
.csparam center={center}
.csparam first_step={first_step}
.csparam resolution={resolution}
.csparam frames_max={frames_max}
.csparam first_edge={first_edge}
.csparam max_step={max_step}
.csparam stop_at={first_edge+(frames_max*frame_cycles+8)*period}

V_supply vdd 0 PWL(0 0 100p {vdd})

* REF and FB from 50 ohm sources with 20 ps edges, FB late by center to start with
* REF enters through a receiver as in the core, FB through a copy of it that stands in for
* the half-line's NOR output stage. The script leaves both receivers without mismatch, so
* that the search starts where the detector alone puts the flip.
V_ref ref_source 0 PULSE(0 {vdd} {first_edge} 20p 20p {period/2-20p} {period})
V_fb fb_source 0 PULSE(0 {vdd} {first_edge+center*1p} 20p 20p {period/2-20p} {period})
R_ref ref_source ref_pad {50*res_scale}
R_fb fb_source fb_pad {50*res_scale}
X_ref_driver ref_pad ref vdd 0 receiver
X_fb_driver fb_pad fb vdd 0 receiver

* WINDOW high in the fourth reference cycle of every frame, from e3 plus the divider's delay
* One standard stage drives it, as the divider's decode would, so the source is inverted.
V_window window_source 0 PULSE({vdd} 0 {first_edge+3*period+window_delay} 20p 20p {period-20p}
+ {frame_cycles*period})
R_window window_source window_pad {50*res_scale}
X_window_driver window_pad vdd window vdd 0 std_stage

X_detect ref fb window early vdd 0 phase_detector

* pin loads as in the core: the divider and LATE sampler entries on REF, the retimer clock
* and a sampler D pin on FB, and the vote sampler's D pin on EARLY
* A standard input stage (2 + 3 fins) stands in for each flop D pin (3 + 3 fins behind the
* kit's extracted wiring). The kit flops doubled the run time, and the lateness is
* measured at the pins, so their edge shape enters only the offset's mean.
X_ref_divider ref vdd ref_divider vdd 0 std_stage
X_ref_late ref vdd ref_late vdd 0 std_stage
X_fb_retime fb vdd fb_retime vdd 0 std_stage
X_fb_late fb vdd fb_late vdd 0 std_stage
X_early_sample early vdd early_sample vdd 0 std_stage

Cw_ref ref 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}
Cw_window window 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}
Cw_ref_divider ref_divider 0 {cwire*cap_scale}
Cw_ref_late ref_late 0 {cwire*cap_scale}
Cw_fb_retime fb_retime 0 {cwire*cap_scale}
Cw_fb_late fb_late 0 {cwire*cap_scale}
Cw_early_sample early_sample 0 {cwire*cap_scale}

.options method=trap
.control
set num_threads=1
save ref fb window early
let half = supply/2

* WINDOW in frame k's cycle 3 gives the decision that integrates e5 and e6 after frame k's e0
* and comes when REF falls at 6.5 periods. The run pauses at 7.75 periods, with FB low, reads
* EARLY and moves FB's source. With four-cycle frames that is the start of frame k + 1,
* whose own decision then sees the new lateness on every edge from e4 to e7.
* The search starts at center. While every answer is the same, FB moves first_step from
* center the way EARLY points (later while EARLY = 1), then twice as far each frame. Once
* both answers are seen, it bisects down to resolution. The first startup frames are not
* judged.
let frame = 0
let lateness = center
let distance = first_step
let low = -1e3
let high = 1e3
let searching = 1
while searching
  let frame_at = first_edge + frame*frame_cycles*period
  let read_at = frame_at + 7.75*period
  stop when time > $&read_at
  if frame eq 0
    tran 0.5p $&stop_at 0 $&max_step uic
  else
    resume
  end
  delete all

  * FB's lateness at the pins at e5 and e6, and the decision
  * A measured time keeps six digits, 0.05 ps at 40 ns, so the lateness is measured as one
  * trig-targ interval. A failed meas keeps the old value, so each starts at -7 s.
  let late5 = -7
  let late6 = -7
  let from = frame_at + 4.75*period
  meas tran late5 trig v(ref) val=$&half rise=1 td=$&from targ v(fb) val=$&half rise=1 td=$&from
  let from = frame_at + 5.75*period
  meas tran late6 trig v(ref) val=$&half rise=1 td=$&from targ v(fb) val=$&half rise=1 td=$&from
  meas tran early_level find v(early) at=$&read_at
  let pins5 = late5*1e12
  let pins6 = late6*1e12
  echo "frame $&frame $&lateness $&pins5 $&pins6 $&early_level"

  if frame ge startup
    if early_level gt half
      let low = lateness
    else
      let high = lateness
    end
    if (low gt -1e3) and (high lt 1e3)
      let lateness = (low + high)/2
    else
      if low gt -1e3
        let lateness = center + distance
      else
        let lateness = center - distance
      end
      let distance = 2*distance
    end
  end
  let frame = frame + 1
  let searching = ((high - low) gt resolution) and (frame lt frames_max)
  let fb_delay = first_edge + lateness*1e-12
  alter @v_fb[pulse] = [ 0 $&supply $&fb_delay 20p 20p $&high_time $&period ]
end

* WINDOW's delay after e3 at the pins, in the first frame
let from = first_edge + 2.75*period
meas tran ref3 when v(ref)=$&half rise=1 td=$&from
meas tran window_at when v(window)=$&half rise=1 td=$&from
let window_after_ref_ps = (window_at - ref3)*1e12
let drawn_mv = @n.x_detect.x_decide.nmn_inu1[delvtrand]*1e3
echo "window_after_ref_ps = $&window_after_ref_ps"
echo "drawn_mv = $&drawn_mv"
.endc
