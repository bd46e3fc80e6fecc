KALVT = $(or $(CARGO_TARGET_DIR),target)/release/kalvt
PYTHON ?= python3

.PHONY: release library ci-library test yield-figures

release:
	cargo build --release

library: release
	$(KALVT) characterise --config configs/main.toml

ci-library: release
	$(KALVT) characterise --config configs/ci.toml

test: release
	cargo test --release
	KALVT=$(KALVT) $(PYTHON) -m pytest -q python/tests

yield-figures: release
	$(KALVT) yield-figures --cases tests/cases/yield --output reports/yield_figures.md
