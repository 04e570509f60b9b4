* loop with a known margin: an inverting amplifier with a dominant and an extra pole drives 5 kOhm into 10 pF, and the block side of the break has 20 kOhm and 3 pF
.param a0=3000 a1=1000 f1=1k f2=20meg rin=20k cin=3p
.csparam gain0={a0}
.csparam gain1={a1}

* amplifier, its gain set by the control code
e1 x 0 re 0 -1
r1 x y 1k
c1 y 0 {1/(2*3.141592653589793*1k*f1)}
e2 z 0 y 0 1
r2 z w 1k
c2 w 0 {1/(2*3.141592653589793*1k*f2)}
e3 u 0 w 0 1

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
let k = 0
let inverting = 0
let freq = 0
let vcell0 = 0
let vblock0 = 0
let icell0 = 0
let vcell1 = 0
let vblock1 = 0
let icell1 = 0
while k < nruns
  let inverting = -gains[k]
  alter e1 gain = $&inverting

  alter vinj acmag=1
  ac dec 20 0.1 1g
  let freq = real(frequency)
  let vcell$&k = v(re_cell)
  let vblock$&k = v(re)
  alter vinj acmag=0

  alter iinj acmag=1
  ac dec 20 0.1 1g
  let icell$&k = i(vinj)
  alter iinj acmag=0
  let k = k + 1
end
setplot const
* figure lines of the loop bench
let t_low = real(t[0])
print t_low
.endc
.end
