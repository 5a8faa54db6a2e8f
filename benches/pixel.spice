* bench pixel and column loads

* one pixel
* the photodiode is a linear 20 fF junction, its photocurrent comes from the bench into photodiode
.subckt pixel bitline word photodiode
cpd photodiode 0 20f
xaccess bitline word photodiode 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* column loads
* 256 rows of 2.6 fF on the bitline, 2 pF of column bus
.subckt column_load bitline bus
cbitline bitline 0 665.6f
cbus bus 0 2p
.ends
