* tests/test_usage.py: the same RC step, three transient analyses from a .control
* block with two `tran` lines, one in a loop run twice: what ngspice ran is counted,
* not the lines
v1 a 0 pulse(0 1.8 1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 2p 20n
destroy all
repeat 2
alter c1 2p
tran 2p 20n
destroy all
end
echo wacor-rc-done
.endc
.end
