* Filter capacitors: cap_cmim unit arrays for the load CL and the Miller integrator Cf
.subckt caps out vf vint vss

* LOAD CAPACITOR CL
* 11 units of 33u x 33u (1.64 pF each) give 18.0 pF
xcl1 out vss cap_cmim w=33u l=33u
xcl2 out vss cap_cmim w=33u l=33u
xcl3 out vss cap_cmim w=33u l=33u
xcl4 out vss cap_cmim w=33u l=33u
xcl5 out vss cap_cmim w=33u l=33u
xcl6 out vss cap_cmim w=33u l=33u
xcl7 out vss cap_cmim w=33u l=33u
xcl8 out vss cap_cmim w=33u l=33u
xcl9 out vss cap_cmim w=33u l=33u
xcl10 out vss cap_cmim w=33u l=33u
xcl11 out vss cap_cmim w=33u l=33u

* INTEGRATOR CAPACITOR CF
* 61 units of 33u x 33u give 100 pF. The top plate is on vint because the bottom plate's
* substrate capacitance must hang on the low-impedance vf and not on the picoampere node.
xcf1 vint vf cap_cmim w=33u l=33u
xcf2 vint vf cap_cmim w=33u l=33u
xcf3 vint vf cap_cmim w=33u l=33u
xcf4 vint vf cap_cmim w=33u l=33u
xcf5 vint vf cap_cmim w=33u l=33u
xcf6 vint vf cap_cmim w=33u l=33u
xcf7 vint vf cap_cmim w=33u l=33u
xcf8 vint vf cap_cmim w=33u l=33u
xcf9 vint vf cap_cmim w=33u l=33u
xcf10 vint vf cap_cmim w=33u l=33u
xcf11 vint vf cap_cmim w=33u l=33u
xcf12 vint vf cap_cmim w=33u l=33u
xcf13 vint vf cap_cmim w=33u l=33u
xcf14 vint vf cap_cmim w=33u l=33u
xcf15 vint vf cap_cmim w=33u l=33u
xcf16 vint vf cap_cmim w=33u l=33u
xcf17 vint vf cap_cmim w=33u l=33u
xcf18 vint vf cap_cmim w=33u l=33u
xcf19 vint vf cap_cmim w=33u l=33u
xcf20 vint vf cap_cmim w=33u l=33u
xcf21 vint vf cap_cmim w=33u l=33u
xcf22 vint vf cap_cmim w=33u l=33u
xcf23 vint vf cap_cmim w=33u l=33u
xcf24 vint vf cap_cmim w=33u l=33u
xcf25 vint vf cap_cmim w=33u l=33u
xcf26 vint vf cap_cmim w=33u l=33u
xcf27 vint vf cap_cmim w=33u l=33u
xcf28 vint vf cap_cmim w=33u l=33u
xcf29 vint vf cap_cmim w=33u l=33u
xcf30 vint vf cap_cmim w=33u l=33u
xcf31 vint vf cap_cmim w=33u l=33u
xcf32 vint vf cap_cmim w=33u l=33u
xcf33 vint vf cap_cmim w=33u l=33u
xcf34 vint vf cap_cmim w=33u l=33u
xcf35 vint vf cap_cmim w=33u l=33u
xcf36 vint vf cap_cmim w=33u l=33u
xcf37 vint vf cap_cmim w=33u l=33u
xcf38 vint vf cap_cmim w=33u l=33u
xcf39 vint vf cap_cmim w=33u l=33u
xcf40 vint vf cap_cmim w=33u l=33u
xcf41 vint vf cap_cmim w=33u l=33u
xcf42 vint vf cap_cmim w=33u l=33u
xcf43 vint vf cap_cmim w=33u l=33u
xcf44 vint vf cap_cmim w=33u l=33u
xcf45 vint vf cap_cmim w=33u l=33u
xcf46 vint vf cap_cmim w=33u l=33u
xcf47 vint vf cap_cmim w=33u l=33u
xcf48 vint vf cap_cmim w=33u l=33u
xcf49 vint vf cap_cmim w=33u l=33u
xcf50 vint vf cap_cmim w=33u l=33u
xcf51 vint vf cap_cmim w=33u l=33u
xcf52 vint vf cap_cmim w=33u l=33u
xcf53 vint vf cap_cmim w=33u l=33u
xcf54 vint vf cap_cmim w=33u l=33u
xcf55 vint vf cap_cmim w=33u l=33u
xcf56 vint vf cap_cmim w=33u l=33u
xcf57 vint vf cap_cmim w=33u l=33u
xcf58 vint vf cap_cmim w=33u l=33u
xcf59 vint vf cap_cmim w=33u l=33u
xcf60 vint vf cap_cmim w=33u l=33u
xcf61 vint vf cap_cmim w=33u l=33u

.ends caps
