# ============================================================================
# eq.mk  equalisation study of the CTLE splits, not part of CI
# ============================================================================
EQ_RUN := build/eq/study

.PHONY: eq-study

# front-end runs of every split at the three corners, two at a time
eq-study: build/bin/txgen build/bin/eq_eye build/bin/model_dibit build/bin/stat_eye
	mkdir -p build/eq
	signoff sim benches/eq/eq.toml eq --corner tt,ss_hot,ff_cold --samples 0 -j 2 --out $(EQ_RUN) \
	    > $(EQ_RUN).log 2>&1 || { tail -n 20 $(EQ_RUN).log; exit 1; }
	bash benches/eq/table.sh $(EQ_RUN) | tee $(EQ_RUN).table
