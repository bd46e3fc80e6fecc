KALVT = $(or $(CARGO_TARGET_DIR),target)/release/kalvt

.PHONY: release library ci-library test

release:
	cargo build --release

library: release
	$(KALVT) characterise --config configs/main.toml

ci-library: release
	$(KALVT) characterise --config configs/ci.toml

test:
	cargo test --release
