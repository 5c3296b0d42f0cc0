* Gate capacitance of one 3-fin finger at the supply, for drawn MOS capacitors
* The script gives the corner header. Source, drain and body sit at ground, as in a MOS
* capacitor. The gate nets carry no wire load, which would add to the measured value.

* one kit finger of each threshold
V_lvt gate_lvt 0 DC {vdd} AC 1
V_rvt gate_rvt 0 DC {vdd} AC 1
N_lvt 0 gate_lvt 0 0 nmos_lvt l=20n nfin=3
N_rvt 0 gate_rvt 0 0 nmos_rvt l=20n nfin=3

.control
set num_threads=1
ac lin 1 1e9 1e9
let omega = 2*pi*1e9
let lvt = -imag(i(v_lvt))/omega/3
let rvt = -imag(i(v_rvt))/omega/3
* farads a fin, lvt then rvt
echo "fin_cap $&lvt $&rvt"
echo gate_cap_finished
.endc
