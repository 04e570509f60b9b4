* loop with a known margin: an inverting amplifier with a dominant and an extra pole drives 5 kOhm into 10 pF, and the block side of the break has 20 kOhm and 3 pF
.param a0=3000 a1=1000 f1=1k f2=20meg rin=20k cin=3p
* a sharp dip, a pole pair at fp and a zero pair at fz of the same q, switched on in run k by dipk=1
.param fp=930 fz=1080 q=2000 dip0=0 dip1=0
.csparam gain0={a0}
.csparam gain1={a1}
.csparam ratio0={1 + dip0 * (fp / fz - 1)}
.csparam ratio1={1 + dip1 * (fp / fz - 1)}

* amplifier, its gain set by the control code
e1 x 0 re 0 -1
r1 x y 1k
c1 y 0 {1/(2*3.141592653589793*1k*f1)}
e2 z 0 y 0 1
r2 z w 1k
c2 w 0 {1/(2*3.141592653589793*1k*f2)}

* dip: u = vc + ratio^2 vl + ratio vr of a series RLC, which is (1 + s/(q wz) + (s/wz)^2) / (1 + s/(q wp) + (s/wp)^2), and u = s at ratio 1
e3 s 0 w 0 1
r3 s n1 {2*3.141592653589793*fp/q}
l3 n1 n2 1
c3 n2 0 {1/(2*3.141592653589793*fp)**2}
e4 u m1 n2 0 1
e5 m1 m2 n1 n2 1
e6 m2 0 s n1 1

* electrode and pin
rout u re_cell 5k
cre re_cell 0 10p

* break, as in the loop bench
vinj re_cell re dc 0 ac 0
iinj 0 re dc 0 ac 0

* input of the block
rin re 0 {rin}
cin re 0 {cin}

.control
set num_threads=1
let nruns = 2
let target_miss_pct = 0
let gains = vector(nruns)
let gains[0] = gain0
let gains[1] = gain1
let ratios = vector(nruns)
let ratios[0] = ratio0
let ratios[1] = ratio1
let k = 0
let inverting = 0
let ratio = 0
let squared = 0
let freq = 0
let vcell = 0
let vblock = 0
let icell = 0
let freq0 = 0
let vcell0 = 0
let vblock0 = 0
let icell0 = 0
let freq1 = 0
let vcell1 = 0
let vblock1 = 0
let icell1 = 0
while k < nruns
  let inverting = -gains[k]
  alter e1 gain = $&inverting
  let ratio = ratios[k]
  let squared = ratio * ratio
  alter e5 gain = $&squared
  alter e6 gain = $&ratio

  alter vinj acmag=1
  ac dec 20 0.1 1g
  let freq = real(frequency)
  let vcell = v(re_cell)
  let vblock = v(re)
  alter vinj acmag=0

  alter iinj acmag=1
  ac dec 20 0.1 1g
  let icell = i(vinj)
  alter iinj acmag=0

* refinement lines of the loop bench
  let freq$&k = freq
  let vcell$&k = vcell
  let vblock$&k = vblock
  let icell$&k = icell
  let k = k + 1
end
setplot const
* figure lines of the loop bench
let t_low = real(t[0])
print t_low
.endc
.end
