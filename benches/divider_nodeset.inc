* res_xhigh_po can settle at a false operating point hundreds of volts outside the
* rails, which a mismatch sample at ff_hot did with the string disconnected in
* power-down. At time zero the string carries no current, so its nodes start at 0 V.
.nodeset v(xdut.xcore.xdiv.top)=0 v(xdut.xcore.xdiv.t1)=0 v(xdut.xcore.xdiv.t2)=0 v(xdut.xcore.xdiv.t3)=0
+ v(xdut.xcore.xdiv.t4)=0 v(xdut.xcore.xdiv.t5)=0 v(xdut.xcore.fb)=0 v(xdut.xcore.xdiv.b1)=0 v(xdut.xcore.xdiv.b2)=0
+ v(xdut.xcore.xdiv.b3)=0
