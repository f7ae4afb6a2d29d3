# ============================================================================
# Makefile  meander-eye build, tests, lane and plots
# ============================================================================
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CONFIG   := signoff/meander_eye.toml

PROGRAMS := $(patsubst %.cpp,build/bin/%,$(notdir $(wildcard meas/*.cpp model/*.cpp gen/*.cpp)))
TESTS    := $(patsubst tests/%.cpp,build/tests/%,$(wildcard tests/test_*.cpp))
HEADERS  := $(wildcard meas/*.hpp model/*.hpp gen/*.hpp tests/*.hpp)

.PHONY: all tools test test-channel channel stimulus check signoff lane lock plots eye clean

all: tools

tools: $(PROGRAMS)

build/bin/%: meas/%.cpp $(HEADERS) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ $<
build/bin/%: model/%.cpp $(HEADERS) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ $<
build/bin/%: gen/%.cpp $(HEADERS) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ $<
build/tests/%: tests/%.cpp $(HEADERS) | build/tests
	$(CXX) $(CXXFLAGS) -o $@ $<

build/bin build/tests:
	mkdir -p $@


# unit tests of the measurements, the model, the generators and the CPU record
test: tools $(TESTS)
	@status=0; for t in $(TESTS); do $$t || status=1; done; \
	$(PYTHON) -m unittest discover --start-directory tests --pattern 'test_*.py' || status=1; exit $$status

# interpolator bench stimulus, regenerated into the committed deck include
stimulus: build/bin/pi_stimulus
	build/bin/pi_stimulus benches/pi_stimulus.sp

# channel model, regenerated into the committed netlist
channel: build/bin/channel
	build/bin/channel benches/lib/channel.sp

# channel SDD21 and pulse response, no kit models needed
test-channel: build/bin/channel_check
	rm -rf build/channel
	mkdir -p build/channel
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/channel/.spiceinit
	cd build/channel && ngspice -b ../../benches/lib/channel_test.sp > channel_test.log 2>&1
	build/bin/channel_check build/channel/channel_ac.dat build/channel/channel_pulse.dat

# everything CI runs: unit tests, lint and synthesis read of the logic, the
# channel, the drawn pair, then the whole sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, because the drawn pair's own sign-off
# would otherwise wait for the lane's; each log is printed when both are done.
check: test lint yosys-read test-channel model-tools logic-tools layout
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    (signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/check/$$name.log; \
	    [ "$$(cat build/check/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

signoff: tools
	signoff run $(CONFIG)

# the whole transistor lane at the typical corner
lane: tools
	signoff sim $(CONFIG) lane --corner tt

# copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# plots run in a virtual environment of their own under build/, because the
# system Python refuses user installs and a fresh machine has no matplotlib
PYTHON      ?= python3
PLOT_VENV   := build/venv
PLOT_PYTHON := $(PLOT_VENV)/bin/python
$(PLOT_VENV)/ready: scripts/plot_requirements.txt
	rm -rf $(PLOT_VENV)
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_PYTHON) -m pip install --quiet -r scripts/plot_requirements.txt
	$(PLOT_PYTHON) -c 'import numpy, matplotlib'
	touch $@

plots: doc/img/channel_loss.png

# eye of the last typical lane run (make lane first)
LANE_RUN := build/signoff/meander_eye.sim.lane/spec/lane/tt
eye: $(LANE_RUN)/lane.dat $(PLOT_VENV)/ready
	$(PLOT_PYTHON) scripts/plot_eye.py $(LANE_RUN)/lane.dat doc/img/lane_eye_tt.png
doc/img/channel_loss.png: scripts/plot_channel.py benches/lib/channel.sp benches/lib/channel_test.sp $(PLOT_VENV)/ready
	$(MAKE) test-channel
	$(PLOT_PYTHON) scripts/plot_channel.py build/channel/channel_ac.dat $@

clean:
	rm -rf build spec

# rules of the logic, the model and the benches
include $(sort $(wildcard mk/*.mk))
