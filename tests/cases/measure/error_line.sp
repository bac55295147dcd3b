* error_line.sp   divider whose ratio names a missing node

V1    in   0    1
R1    in   out  1k
R2    out  0    1k

* ngspice rejects the ratio and still exits with 0 in batch mode
.control
op
let ratio = v(nowhere) / v(in)
.endc
.end
