* sousplit model: varactor capacitance against gate voltage
* One finger of each group's size at each of five VTUNE levels, body on VSS as in the core: the gate-end
* group's source and drain on VTUNE, the tap groups' on the follower's output VTS at that VTUNE, which
* the model reads from the whole circuit (model_shift). The model sets the sizes and levels, and the kit's
* pre_layout flag as the netlist has it (0 on the extracted core, whose wiring capacitance is drawn).
.param w_end=3u l_end=0.15u w_tap1=4.5u l_tap1=0.15u w_tap2=4.5u l_tap2=0.15u
.param vts0=0 vts1=0 vts2=0 vts3=0 vts4=0 pre_layout_set=1

vg g 0 dc 0 ac 1

.subckt varactor_set G T S w_end=3u l_end=0.15u w_tap1=4.5u l_tap1=0.15u w_tap2=4.5u l_tap2=0.15u
vend G g_end 0
xend T g_end T 0 sg13_lv_nmos w={w_end} l={l_end} ng=1 m=1 rfmode=1 pre_layout={pre_layout_set}
vtap1 G g_tap1 0
xtap1 S g_tap1 S 0 sg13_lv_nmos w={w_tap1} l={l_tap1} ng=1 m=1 rfmode=1 pre_layout={pre_layout_set}
vtap2 G g_tap2 0
xtap2 S g_tap2 S 0 sg13_lv_nmos w={w_tap2} l={l_tap2} ng=1 m=1 rfmode=1 pre_layout={pre_layout_set}
.ends varactor_set

vt0 t0 0 {vtune_min}
vs0 s0 0 {vts0}
vt1 t1 0 {vtune_min+(vtune_max-vtune_min)/4}
vs1 s1 0 {vts1}
vt2 t2 0 {vtune_min+(vtune_max-vtune_min)/2}
vs2 s2 0 {vts2}
vt3 t3 0 {vtune_min+3*(vtune_max-vtune_min)/4}
vs3 s3 0 {vts3}
vt4 t4 0 {vtune_max}
vs4 s4 0 {vts4}
xset0 g t0 s0 varactor_set w_end={w_end} l_end={l_end} w_tap1={w_tap1} l_tap1={l_tap1} w_tap2={w_tap2} l_tap2={l_tap2}
xset1 g t1 s1 varactor_set w_end={w_end} l_end={l_end} w_tap1={w_tap1} l_tap1={l_tap1} w_tap2={w_tap2} l_tap2={l_tap2}
xset2 g t2 s2 varactor_set w_end={w_end} l_end={l_end} w_tap1={w_tap1} l_tap1={l_tap1} w_tap2={w_tap2} l_tap2={l_tap2}
xset3 g t3 s3 varactor_set w_end={w_end} l_end={l_end} w_tap1={w_tap1} l_tap1={l_tap1} w_tap2={w_tap2} l_tap2={l_tap2}
xset4 g t4 s4 varactor_set w_end={w_end} l_end={l_end} w_tap1={w_tap1} l_tap1={l_tap1} w_tap2={w_tap2} l_tap2={l_tap2}

.control
set num_threads=1

* sweep the gate from -0.4 V to 2.0 V in 10 mV steps, capacitance read at 24 GHz
let point = 0
while point < 241
  let bias = point*0.01-0.4
  alter vg dc=$&bias
  ac lin 1 24e9 24e9
  let w = 2*pi*24e9
  let c0 = imag(i(v.xset0.vend))/w
  let c1 = imag(i(v.xset0.vtap1))/w
  let c2 = imag(i(v.xset0.vtap2))/w
  let c3 = imag(i(v.xset1.vend))/w
  let c4 = imag(i(v.xset1.vtap1))/w
  let c5 = imag(i(v.xset1.vtap2))/w
  let c6 = imag(i(v.xset2.vend))/w
  let c7 = imag(i(v.xset2.vtap1))/w
  let c8 = imag(i(v.xset2.vtap2))/w
  let c9 = imag(i(v.xset3.vend))/w
  let c10 = imag(i(v.xset3.vtap1))/w
  let c11 = imag(i(v.xset3.vtap2))/w
  let c12 = imag(i(v.xset4.vend))/w
  let c13 = imag(i(v.xset4.vtap1))/w
  let c14 = imag(i(v.xset4.vtap2))/w
  echo "cv $&bias $&c0 $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9 $&c10 $&c11 $&c12 $&c13 $&c14"
  destroy $curplot
  setplot const
  let point = point+1
end
echo "cv_points = 241"
.endc
.end
