.nodeset v(xdut.ptat_cg)=0 v(xdut.ctat_cg)=0 v(xdut.ptat_mg)={vdd/2}
