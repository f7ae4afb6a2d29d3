# ============================================================================
# clocks.mk  interpolator and clock buffer runs outside the sign-off
# ============================================================================
.PHONY: pi-crossed clocks-tt clock-buffer mixer-bias rt1

# ---------------------------------------------------------------- crossed corners
# slow process at -40 C, and fast process at 1.71 V and 105 C
pi-crossed: tools
	signoff sim -j 2 --out build/pi_ss_cold $(CONFIG) pi --corner ss_hot --at temp=-40
	signoff sim -j 2 --out build/pi_ff_hot $(CONFIG) pi --corner ff_cold --at vdd=1.71 --at temp=105

# ---------------------------------------------------------------- clock buffers with mismatch
clocks-tt: tools
	signoff sim -j 2 --out build/clocks_tt $(CONFIG) clocks --corner tt

# ---------------------------------------------------------------- design decks
# The deserialiser and clock buffer decks have no sign-off row, so they run
# from a configuration written here.
DESIGN_CONFIG     := build/design/design.toml
RT1_JOBS          ?= 2
CLOCK_BUFFER_JOBS ?= 2
$(DESIGN_CONFIG):
	mkdir -p build/design
	printf '%s\n' 'include = "signoff/meander_eye.limits.toml"' '[spice]' 'init = ["set num_threads=1"]' \
	  '[library]' 'cells = ["bias_gen", "pi_mixer", "cml2cmos", "deser_1to4", "clk_div"]' \
	  'schematic = "spice/{cell}.sp"' '[[bench]]' 'name = "deser"' 'deck = "benches/deser.sp"' \
	  '[[bench]]' 'name = "clock_buffer"' 'deck = "benches/clock_buffer.sp"' \
	  '[[bench]]' 'name = "mixer_bias"' 'deck = "benches/mixer_bias.sp"' > $@

# mixer reference current and its product with a mixer load resistor
mixer-bias: $(DESIGN_CONFIG)
	for corner in tt ss_hot ff_cold; do \
	  signoff sim -j 1 --out build/design/mixer_bias_$$corner $(DESIGN_CONFIG) mixer_bias --corner $$corner || exit 1; done
	signoff sim -j 1 --out build/design/mixer_bias_ss_cold $(DESIGN_CONFIG) mixer_bias --corner ss_hot --at temp=-40
	signoff sim -j 1 --out build/design/mixer_bias_ff_hot $(DESIGN_CONFIG) mixer_bias --corner ff_cold --at vdd=1.71 --at temp=105

# one buffer over eight mismatch samples at tt
clock-buffer: $(DESIGN_CONFIG)
	signoff sim -j $(CLOCK_BUFFER_JOBS) --out build/design/clock_buffer $(DESIGN_CONFIG) clock_buffer --corner tt --samples 8

# odd edge retiming at ss_hot: a 513 ps decision delay with the edge clocks
# 270.5 ps late, then 30 and 60 ps more decision delay for the margin
rt1: $(DESIGN_CONFIG)
	signoff sim -j $(RT1_JOBS) --out build/design/rt1 $(DESIGN_CONFIG) deser --corner ss_hot --at tdec=513p,543p,573p --at shift=270.5p
