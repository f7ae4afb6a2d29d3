# ============================================================================
# crossed.mk  block benches at crossed corners, not part of CI
# ============================================================================
.PHONY: crossed

crossed: tools
	bash benches/crossed/crossed.sh
