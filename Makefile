# ============================================================================
# Makefile  meander-eye build, tests, lane and plots
# ============================================================================
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CONFIG   := signoff/meander_eye.toml

PROGRAMS := $(patsubst %.cpp,build/bin/%,$(notdir $(wildcard meas/*.cpp model/*.cpp gen/*.cpp)))
TESTS    := $(patsubst tests/%.cpp,build/tests/%,$(wildcard tests/test_*.cpp))
HEADERS  := $(wildcard meas/*.hpp model/*.hpp gen/*.hpp tests/*.hpp)

.PHONY: all tools test lane lock plots clean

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

# unit tests of the measurements, the model and the generators
test: tools $(TESTS)
	@status=0; for t in $(TESTS); do $$t || status=1; done; exit $$status

# the whole transistor lane at the typical corner
lane: tools
	signoff sim $(CONFIG) lane --corner tt

# copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
