* Tian probe on a known two-pole loop: A0 = 1000, poles at 1 kHz and 1 MHz
E1 n1 0 0 x 1000
R1 n1 n2 1k
C1 n2 0 159.155n
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 159.155p
E3 a 0 n4 0 1

* probe
Vprobe x a dc 0 ac 1
Iprobe 0 x dc 0 ac 0

.control
set num_threads=1
ac dec 20 1 100meg
wrdata tian_voltage.txt v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
wrdata tian_current.txt v(x) i(vprobe)
.endc
.end
