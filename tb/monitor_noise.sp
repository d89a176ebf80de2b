monitor comparator noise at its trip point, an estimate from .noise
.param vdd=3.0 vref=1.2
.include ../build/xschem/monitor_comp.spice
.include ../build/xschem/monitor_bias.spice

* SUPPLIES
VSTORE VSTORE 0 {vdd}
VREFS VREF 0 {vref}
XBIAS VREF VBP IREF VSTORE 0 monitor_bias
RIREF IREF 0 1meg

* COMPARATOR IN A DC LOOP
* The output returns to the inverting input through a 1 GH choke that is a short only at DC,
* so the operating point sits at the trip point and the loop is open above a few mHz.
VIN INP VREF dc 0 ac 1
XCOMP INP INN VBP TRIMP TRIMN OUT VSTORE 0 monitor_comp
LLOOP OUT INN 1g
CLOOP INN 0 1

.control
op
print v(out) v(inn)
* Each trial is read about two clocks (61 us) after it is set, so 10 kHz bounds the band that
* reaches a decision.
noise v(out) vin dec 20 1 10k
setplot noise2
let inoise_uv = 1e6 * inoise_total
echo "inoise_uv = $&inoise_uv"
setplot noise1
* 20 points a decade from 1 Hz puts 1 kHz at index 60
let density_nv = 1e9 * inoise_spectrum[60]
let density_at = frequency[60]
echo "inoise_density_nv = $&density_nv"
echo "density_hz = $&density_at"
.endc
.end
