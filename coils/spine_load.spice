.subckt spine_load vdd vss in
* 1 mm of met4 clock spine, 90 ohm and 200 fF in three sections
R1 in s1 30
C1 s1 vss 67f
R2 s1 s2 30
C2 s2 vss 67f
R3 s2 s3 30
C3 s3 vss 66f
* the next spine repeater
XMP rep s3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMN rep s3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Crep rep vss 20f
.ends spine_load
