* a long transient of an RC ladder, for the CPU measurement
.include cells.spice
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
xladder in out ladder
.control
set num_threads=1
save v(out)
tran 5p 800n
rusage totiter
quit
.endc
.end
