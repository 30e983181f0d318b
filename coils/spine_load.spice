* spine_load: what drv drives, off-block (architecture: Blocks, drv)
* Ports: vdd vss in. A 1 mm met4 clock-spine segment as a three-section RC line
* (90 ohm and 200 fF over the millimetre), ending in the next spine repeater's input:
* an inverter of 8 um / 4 um at minimum length, itself loaded by 20 fF.
.subckt spine_load vdd vss in
R1 in s1 30
C1 s1 vss 67f
R2 s1 s2 30
C2 s2 vss 67f
R3 s2 s3 30
C3 s3 vss 66f
XMP rep s3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMN rep s3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Crep rep vss 20f
.ends spine_load
