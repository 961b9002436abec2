Filter capacitors for the model: CL and Cf at 1 kHz
.include design/caps.spice

* Each capacitor is driven in turn with the other terminals at AC ground
vout out 0 dc 0.45 ac 0
vvf vf 0 dc 0.72
vvint vint 0 dc 0.5 ac 0
xdut out vf vint 0 caps

.control
set num_threads=1
save vout#branch vvint#branch
op
alter vout acmag = 1
ac lin 1 1k 1k
let result = -imag(vout#branch) / (2 * pi * 1k)
set plot = $curplot
setplot const
let cl_f = {$plot}.result
alter vout acmag = 0
alter vvint acmag = 1
ac lin 1 1k 1k
let result = -imag(vvint#branch) / (2 * pi * 1k)
set plot = $curplot
setplot const
let cf_f = {$plot}.result
if cl_f <= 0 or cf_f <= 0
  echo "error: capacitance missing or negative"
  quit 1
end
let cl_pf = cl_f * 1e12
let cf_pf = cf_f * 1e12
echo "cl_pf = $&cl_pf"
echo "cf_pf = $&cf_pf"
.endc
.end
