KALVT = $(or $(CARGO_TARGET_DIR),target)/release/kalvt
PYTHON ?= python3

.PHONY: release library ci-library compare-searches test yield-figures

release:
	cargo build --release

library: release
	$(KALVT) characterise --config configs/main.toml

ci-library: release
	$(KALVT) characterise --config configs/ci.toml

# every searched value of the CI library against the sample searched over the whole bracket at 1 ps
compare-searches: release
	$(KALVT) compare-tables --reference tests/cases/searches/full_bracket_nominal_1p20V_25C.lib \
		--library build/lib/kalvt_sg13g2_seq_nominal_1p20V_25C.lib --tolerance-ps 2 --pending signoff/pending

test: release
	cargo test --release
	KALVT=$(KALVT) $(PYTHON) -m pytest -q python/tests

yield-figures: release
	$(KALVT) yield-figures --cases tests/cases/yield --output reports/yield_figures.md
