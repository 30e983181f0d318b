* lpf bench: the filter's admittance from vctrl, from 1 kHz to 1 GHz (AC), for R, C1 and C2
* INCLUDES
.option method=trap
* 1 V AC at vctrl; the source's current gives the admittance Y = -i(Vac)
Vac vctrl 0 dc 0.85 ac 1
Xlpf vctrl 0 lpf
.control
set num_threads=1
ac dec 20 1e3 1e9
let yre = -real(i(Vac))
let yim = -imag(i(Vac))
wrdata lpf_ac.txt yre yim
.endc
.end
