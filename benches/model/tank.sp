* Model bench circuit: drive for the tank's admittance at core 0, and a spare coil

* equal drive across every tank, so that in-phase cores pass no current through the ring
IAC0 xdut.n0 xdut.p0 dc 0 ac 1
IAC1 xdut.n1 xdut.p1 dc 0 ac 1
IAC2 xdut.n2 xdut.p2 dc 0 ac 1
IAC3 xdut.n3 xdut.p3 dc 0 ac 1

* tail gates, grounded by altering these to take the pairs out of the tank
RTAILOFF0 xdut.tail0 0 1e12
RTAILOFF1 xdut.tail1 0 1e12
RTAILOFF2 xdut.tail2 0 1e12
RTAILOFF3 xdut.tail3 0 1e12

* spare coil for the inductance that the model uses
XCOIL coilp coiln 0 ciera_ind
IACL coiln coilp dc 0 ac 1
