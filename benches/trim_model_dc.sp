* trim_model, block runs at DC: the divider's taps and the timing resistor with its charge switch
* One deck a film: the header's res_high_po body sheet is set by trim_model.py. Each point is an
* operating point at one supply and temperature; the model fits its quadratics through them.
.include @HEADER@
.include @NETLIST@

vsup vdda 0 1.8
vss vssa 0 0
ren vdda en_a 1k

* divider: vref drives only gates and an open preset switch in the core, so it is unloaded here
xdiv vdda vssa en_a vref vpre ft_vref_div

* timing resistor: charge switch on, reset off, the node held at the middle of its ramp
* (0.35 vdda) by a source, so that the current reads Ron + R at the ramp's own levels
bchg chg_n 0 v = 0
brst rst 0 v = 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
xcell vdda vssa node chg_n rst t0 t1 t2 t3 t4 t5 ft_halfcell
vnode node 0 0.63

.control
set num_threads=1
foreach celsius -40 27 100
  option temp=$celsius
  foreach supply 1.7 1.8 1.9
    alter vsup $supply
    let node_level = 0.35*$supply
    alter vnode $&node_level
    op
    let current = i(vnode)
    let alpha = v(vref)/v(vdda)
    let beta = v(vpre)/v(vdda)
    let ron = (v(vdda) - v(xcell.rtop))/current
    let rchain = (v(xcell.rtop) - v(node))/current
    echo "dc_point $celsius $supply $&alpha $&beta $&rchain $&ron"
  end
end
rusage time
.endc
.end
