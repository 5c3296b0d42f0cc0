* Mismatch bench: detector decisions against FB's lateness at REF, stepped cycle by cycle

* The bench script writes the REF and FB sources and sets period, cycles, first_edge and stop_at.
.csparam supply={vdd}
.csparam period={period}
.csparam cycles={cycles}
.csparam first_edge={first_edge}
.csparam stop_at={stop_at}

V_supply vdd 0 PWL(0 0 100p {vdd})

* REF from a receiver as in the core, FB from a receiver as a copy of the half-line output stage
R_ref ref_source ref_pad {50*res_scale}
R_fb fb_source fb_pad {50*res_scale}
X_ref_driver ref_pad ref vdd 0 receiver
X_fb_driver fb_pad fb vdd 0 receiver

X_detect ref fb early vdd 0 phase_detector

* pin loads as in the core: the divider and LATE sampler entries on REF, the retimer clock
* and a sampler D pin on FB, and the EARLY sampler's D pin
* A standard input stage (2 + 3 fins) stands in for each flop D pin (3 + 3 fins behind the
* kit's extracted wiring). The two kit flops doubled the run time, and the lateness is
* measured at the pins, so their edge shape enters only the offset's mean.
X_ref_divider ref vdd ref_divider vdd 0 std_stage
X_ref_late ref vdd ref_late vdd 0 std_stage
X_fb_retime fb vdd fb_retime vdd 0 std_stage
X_fb_late fb vdd fb_late vdd 0 std_stage
X_early_sample early vdd early_sample vdd 0 std_stage

Cw_ref ref 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}
Cw_early early 0 {cwire*cap_scale}
Cw_ref_divider ref_divider 0 {cwire*cap_scale}
Cw_ref_late ref_late 0 {cwire*cap_scale}
Cw_fb_retime fb_retime 0 {cwire*cap_scale}
Cw_fb_late fb_late 0 {cwire*cap_scale}
Cw_early_sample early_sample 0 {cwire*cap_scale}

.options method=trap
.control
set num_threads=1
tran 0.5p $&stop_at 0 1p uic
let half = supply/2

* each cycle: FB's lateness at the pins, and EARLY just before the next REF fall
* A cycle's decision is made once REF falls and holds until REF falls again.
let cycle = 0
while cycle < cycles
  let from = first_edge + (cycle - 0.25)*period
  meas tran ref_at when v(ref)=$&half rise=1 td=$&from
  meas tran fb_at when v(fb)=$&half rise=1 td=$&from
  let next_from = ref_at + period
  meas tran next_fall when v(ref)=$&half fall=1 td=$&next_from
  let read_at = next_fall - 2p
  meas tran early_level find v(early) at=$&read_at
  let lateness_ps = (fb_at - ref_at)*1e12
  echo "cycle $&cycle $&lateness_ps $&early_level"
  let cycle = cycle + 1
end
let drawn_mv = @n.x_ref_driver.nmp_in[delvtrand]*1e3
echo "drawn_mv = $&drawn_mv"
.endc
