Two RC steps in the settle bench's windows
* Known answer: each step settles to 0.5% in ln(200) time constants.
.param tau_p=1n tau_n=1.5n step_p=0.4 step_n=0.4
Vp p_src 0 PWL(0 0 55n 0 55.01n {step_p} 80n {step_p} 80.01n 0)
Rp p_src p 1k
Cp p 0 {tau_p / 1k}
Vn n_src 0 PWL(0 0 95n 0 95.01n {step_n})
Rn n_src n 1k
Cn n 0 {tau_n / 1k}
.control
set num_threads=1
tran 5p 120n
let vdiff = v(p) - v(n)
write settle.raw vdiff
.endc
.end
