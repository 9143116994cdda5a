* res_xhigh_po can settle at a false operating point hundreds of volts outside the
* rails, which a mismatch sample at ff_hot did with the string disconnected in
* power-down. At time zero the string carries no current, so its nodes start at 0 V.
.nodeset v(xdut.xdiv.top)=0 v(xdut.xdiv.t1)=0 v(xdut.xdiv.t2)=0 v(xdut.xdiv.t3)=0
+ v(xdut.xdiv.t4)=0 v(xdut.xdiv.t5)=0 v(xdut.fb)=0 v(xdut.xdiv.b1)=0 v(xdut.xdiv.b2)=0
+ v(xdut.xdiv.b3)=0
