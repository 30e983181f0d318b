Hagli loop filter admittance from vctrl (bench lpf)
* INCLUDES
.option method=trap
* 1 V AC at vctrl: the admittance is -i(Vac)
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
