bvd_ac: admittance of the {{ resonator.name }} GHz resonator model
.include {{ include }}

V1 p 0 dc 0 ac 1
XRES p 0 bvd_{{ resonator.tag }}

.option num_threads=1
.control
ac lin {{ points }} {{ "%.10g" % start }} {{ "%.10g" % stop }}
let y = -i(v1)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} real(y) imag(y)
.endc
.end
