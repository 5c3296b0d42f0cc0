* Drain noise of one-fin devices over a grid of gate and drain bias

* Each device's drain current passes a zero-volt sense source, and the
* current-controlled sources turn each sense current into 1 V per A at OUT.
* They and the held terminals are noiseless, so each device's own total in the
* noise output is its short-circuit drain noise in A per root hertz.
.csparam supply={vdd}
.csparam steps=14

* n devices, sources at ground
V_gate_n gate_n 0 DC 0 AC 1
V_drain_n drain_n 0 0
V_sense_nl sense_nl drain_n 0
V_sense_nr sense_nr drain_n 0
N_nl sense_nl gate_n 0 0 nmos_lvt l=20n nfin=1
N_nr sense_nr gate_n 0 0 nmos_rvt l=20n nfin=1

* p devices, sources at the supply
V_supply supply 0 {vdd}
V_gate_p gate_p 0 {vdd}
V_drain_p drain_p 0 {vdd}
V_sense_pl sense_pl drain_p 0
V_sense_pr sense_pr drain_p 0
N_pl sense_pl gate_p supply supply pmos_lvt l=20n nfin=1
N_pr sense_pr gate_p supply supply pmos_rvt l=20n nfin=1

* sense currents summed at OUT
H_nl out_nl 0 V_sense_nl 1
H_nr out_nr out_nl V_sense_nr 1
H_pl out_pl out_nr V_sense_pl 1
H_pr out out_pl V_sense_pr 1

.control
set num_threads=1
* one row a bias point: |Vgs| and |Vds| in V, then for nmos_lvt, pmos_lvt,
* nmos_rvt and pmos_rvt the density at 1 MHz and at 100 GHz in A per root hertz
let count = steps + 1
let gate_step = 0
repeat $&count
  let vgs = supply*gate_step/steps
  let vg_p = supply - vgs
  alter v_gate_n dc = $&vgs
  alter v_gate_p dc = $&vg_p
  let drain_step = 0
  repeat $&count
    let vds = supply*drain_step/steps
    let vd_p = supply - vds
    alter v_drain_n dc = $&vds
    alter v_drain_p dc = $&vd_p
    noise v(out) v_gate_n lin 2 1e6 1e11 1
    setplot previous
    echo point $&vgs $&vds $&onoise_n_nl $&onoise_n_pl $&onoise_n_nr $&onoise_n_pr
    destroy all
    let drain_step = drain_step + 1
  end
  let gate_step = gate_step + 1
end
echo "grid_done = 1"
.endc

.end
