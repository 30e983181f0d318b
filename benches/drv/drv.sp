Hagli clock driver into a clock-spine segment (bench drv)
* INCLUDES
.param fref=150e6 fclk={5*fref}
.param tedge=40p
.param ncyc=12
.option method=trap
.option klu
Vdd vdd 0 {vdd}
* div2 output, 50% duty, 40 ps edges
Vin in 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Xdrv vdd 0 in out drv
* 1 mm of spine and the next repeater, on the same supply
Xspine vdd 0 out spine_load
.tran 2p {ncyc/fclk} 0 2p
.control
set num_threads=1
run
wrdata drv.dat v(xspine.s3) v(out) i(Vdd)
.endc
.end
