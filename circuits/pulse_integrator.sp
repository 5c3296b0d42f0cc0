* Pulse integrator over two reference cycles with the sense nodes swapped in the second
* SU collects the pulses that REF leads with and SD those that FB leads with. In the first
* cycle UP is REF's pulse and goes to SU; in the second the PFD's inputs are swapped, so UP
* is FB's pulse and goes to SD, and DN the other way round.
.subckt pulse_integrator UP DN OPEN FIRST SECOND SU SD VDD VSS

* Sense node reset
* on while OPEN is low; 12 fins a side pull 10 fF back to VDD well within one 200 ps cycle
MP_rsu1 SU OPEN VDD VDD pmos_rvt l=20n nfin=4
MP_rsu2 SU OPEN VDD VDD pmos_rvt l=20n nfin=4
MP_rsu3 SU OPEN VDD VDD pmos_rvt l=20n nfin=4
MP_rsd1 SD OPEN VDD VDD pmos_rvt l=20n nfin=4
MP_rsd2 SD OPEN VDD VDD pmos_rvt l=20n nfin=4
MP_rsd3 SD OPEN VDD VDD pmos_rvt l=20n nfin=4

* Sense capacitors
* Four pulses at zero error (two on each node) take SU and SD down by about 0.3 V at ss with
* doubled wire, which leaves the SAFF's input pair in conduction.
C_su SU VSS {10f*cap_scale}
C_sd SD VSS {10f*cap_scale}

* UP pulse devices
* Four single-fin repeats so their offsets average; the swap cancels what is left.
MN_up1 up_node UP VSS VSS nmos_rvt l=20n nfin=1
MN_up2 up_node UP VSS VSS nmos_rvt l=20n nfin=1
MN_up3 up_node UP VSS VSS nmos_rvt l=20n nfin=1
MN_up4 up_node UP VSS VSS nmos_rvt l=20n nfin=1
Cw_up_node up_node VSS {cwire*cap_scale}

* UP onto SU in the first cycle
* The switches are not swapped, so each group is eight single-fin repeats, twice the pulse
* devices' width. That keeps them near the cascode end of the stack, where their offsets move
* the current least, and averages what is left.
MN_us1 SU FIRST up_node VSS nmos_rvt l=20n nfin=1
MN_us2 SU FIRST up_node VSS nmos_rvt l=20n nfin=1
MN_us3 SU FIRST up_node VSS nmos_rvt l=20n nfin=1
MN_us4 SU FIRST up_node VSS nmos_rvt l=20n nfin=1
MN_us5 SU FIRST up_node VSS nmos_rvt l=20n nfin=1
MN_us6 SU FIRST up_node VSS nmos_rvt l=20n nfin=1
MN_us7 SU FIRST up_node VSS nmos_rvt l=20n nfin=1
MN_us8 SU FIRST up_node VSS nmos_rvt l=20n nfin=1

* UP onto SD in the second cycle
MN_ud1 SD SECOND up_node VSS nmos_rvt l=20n nfin=1
MN_ud2 SD SECOND up_node VSS nmos_rvt l=20n nfin=1
MN_ud3 SD SECOND up_node VSS nmos_rvt l=20n nfin=1
MN_ud4 SD SECOND up_node VSS nmos_rvt l=20n nfin=1
MN_ud5 SD SECOND up_node VSS nmos_rvt l=20n nfin=1
MN_ud6 SD SECOND up_node VSS nmos_rvt l=20n nfin=1
MN_ud7 SD SECOND up_node VSS nmos_rvt l=20n nfin=1
MN_ud8 SD SECOND up_node VSS nmos_rvt l=20n nfin=1

* DN pulse devices
MN_dn1 dn_node DN VSS VSS nmos_rvt l=20n nfin=1
MN_dn2 dn_node DN VSS VSS nmos_rvt l=20n nfin=1
MN_dn3 dn_node DN VSS VSS nmos_rvt l=20n nfin=1
MN_dn4 dn_node DN VSS VSS nmos_rvt l=20n nfin=1
Cw_dn_node dn_node VSS {cwire*cap_scale}

* DN onto SD in the first cycle
MN_ds1 SD FIRST dn_node VSS nmos_rvt l=20n nfin=1
MN_ds2 SD FIRST dn_node VSS nmos_rvt l=20n nfin=1
MN_ds3 SD FIRST dn_node VSS nmos_rvt l=20n nfin=1
MN_ds4 SD FIRST dn_node VSS nmos_rvt l=20n nfin=1
MN_ds5 SD FIRST dn_node VSS nmos_rvt l=20n nfin=1
MN_ds6 SD FIRST dn_node VSS nmos_rvt l=20n nfin=1
MN_ds7 SD FIRST dn_node VSS nmos_rvt l=20n nfin=1
MN_ds8 SD FIRST dn_node VSS nmos_rvt l=20n nfin=1

* DN onto SU in the second cycle
MN_du1 SU SECOND dn_node VSS nmos_rvt l=20n nfin=1
MN_du2 SU SECOND dn_node VSS nmos_rvt l=20n nfin=1
MN_du3 SU SECOND dn_node VSS nmos_rvt l=20n nfin=1
MN_du4 SU SECOND dn_node VSS nmos_rvt l=20n nfin=1
MN_du5 SU SECOND dn_node VSS nmos_rvt l=20n nfin=1
MN_du6 SU SECOND dn_node VSS nmos_rvt l=20n nfin=1
MN_du7 SU SECOND dn_node VSS nmos_rvt l=20n nfin=1
MN_du8 SU SECOND dn_node VSS nmos_rvt l=20n nfin=1
.ends pulse_integrator
