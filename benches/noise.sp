Ebemix double-sideband noise figure, an estimate from .noise with the quad frozen
.include benches/frozen.sp
VDD VDD 0 {vdd}

* lone 100 ohm resistor, whose noise gives 4kT at the run's temperature
RKT KT 0 100
VKT KTS 0 DC 0 AC 0
RKTS KTS KT 1e12

.control
set num_threads=1
noise v(KT) VKT lin 1 100meg 100meg
let kt = onoise_spectrum^2
set kt4_100 = "$&kt"

* The summary count of 1 keeps every device's onoise_ vector in the new plot, which
* the noise run makes current, so print all writes them before anything is added.

* phase A on
alterparam lo_state = 0
reset
noise v(IFP,IFN) VRFP lin 1 100meg 100meg 1
print all > noise_a.txt
let out = onoise_spectrum^2
set out_a = "$&out"
ac lin 1 100meg 100meg
let gain = mag(v(IFP) - v(IFN))
set gain_a = "$&gain"

* phase B on
alterparam lo_state = 1
reset
noise v(IFP,IFN) VRFP lin 1 100meg 100meg 1
print all > noise_b.txt
let out = onoise_spectrum^2
set out_b = "$&out"
ac lin 1 100meg 100meg
let gain = mag(v(IFP) - v(IFN))
set gain_b = "$&gain"

* A square-wave switch folds the source noise of every band into the IF with unit
* weight but converts each sideband's signal by 2/pi, hence pi^2/8.
let source = $kt4_100 * ($gain_a^2 + $gain_b^2)
let nf_dsb_db = 10 * log10(($out_a + $out_b) / source * pi^2 / 8)
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
