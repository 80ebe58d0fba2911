* tests/test_usage.py: an RC step, one .tran card (one transient analysis)
v1 a 0 pulse(0 1.8 1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 2p 20n
.meas tran vb find v(b) at=6n
.end
