Paced deck

.param pace=5p
.param coarse=2n
vpace pace 0 pulse(0 1 0 {pace} {pace} {pace} {4*pace} 100)
.csparam coarse={coarse}

.control
tran 10p 1u 0 $&coarse
.endc
.end
