Two-pole loop for Tian's method
* inverting gain of 1000 and a first pole at 1 kHz
e1 n1 0 0 x 1000
r1 n1 n2 1k
c1 n2 0 159.15494309189535n

* buffer and a second pole loaded by rin
e2 n3 0 n2 0 1
r2 n3 fb 1k
c2 fb 0 200p

* break point with its positive terminal at the probe node x
vi x fb dc 0 ac 1
ii 0 x dc 0 ac 0
rin x 0 3k

.control
set num_threads=1
save v(x) i(vi)
ac dec 100 10 100meg
write loop_two_pole.raw
set appendwrite
alter vi acmag=0
alter ii acmag=1
ac dec 100 10 100meg
write loop_two_pole.raw
.endc
.end
