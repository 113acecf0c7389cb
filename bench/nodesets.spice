* starting guesses for the chain's operating point, from its typical corner
* without them the extracted chain falls back to gmin stepping, which costs seconds an
* analysis. nets that hang from the supply follow vdd.

* newton's iteration from these guesses stops within the default reltol, which left gm up
* to 0.2 % from the point that gmin stepping reaches, so it is converged a hundred times tighter
.option reltol=1e-5

* where newton's iteration fails from these guesses (the pair strings' inner nodes at ss and
* 0 c), two fixed gmin steps, then source stepping, reach the point that dynamic gmin stepping
* reaches in a third to four fifths of its time
.option gminsteps=2

* reference and mirror
.nodeset v(xdut.vn)=0.804 v(xdut.vsu)=0.011
.nodeset v(xdut.vp)={vdd-0.663} v(xdut.vpf)={vdd-0.663} v(xdut.vpc)={vdd-0.788}

* replica loop, followers and outputs
.nodeset v(xdut.ird)=0.922 v(xdut.vgf)=0.922 v(xdut.xcore.fg)=0.922
.nodeset v(xdut.ifb)=1.016 v(xdut.ifr)=0.986 v(xdut.xcore.sg)=0.735
.nodeset v(xdut.ivc)=0.987 v(vcas)=0.987 v(vbias)=0.784

* power-down block, running with the start window closed
.nodeset v(xdut.xpd.pdbar)={vdd} v(xdut.xpd.pddrive)=0
.nodeset v(xdut.xpd.sense)={vdd-0.897} v(xdut.xpd.hold)=0
.nodeset v(xdut.xpd.charge)={vdd} v(xdut.xpd.delay)={vdd}
.nodeset v(xdut.xpd.upper)=0.713 v(xdut.xpd.lower)=0 v(xdut.xpd.schmitt)=0
.nodeset v(xdut.xpd.windowbar)={vdd} v(xdut.xpd.window)=0
