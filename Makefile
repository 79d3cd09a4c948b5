# FoyRMS flow
CONFIG := signoff/foyrms.toml
CORNER := typical
BENCH := loop_sine

.PHONY: all test sim signoff loop mismatch ci clean

all: test signoff

test:
	python3 -m pytest -q tests

# one bench at one corner while designing, e.g. make sim BENCH=headroom CORNER=slow_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the loop at typical, 20 uA rms
loop:
	signoff sim $(CONFIG) loop_sine --corner typical --at irms=20u --samples 0

# 300 mismatch seeds at 20 uA rms, typical: too long for CI, its result is in the design failures
mismatch:
	signoff sim $(CONFIG) loop_sine --corner typical --at irms=20u --samples 300

signoff:
	signoff run $(CONFIG)

ci:
	.ci/run

clean:
	rm -rf build spec
