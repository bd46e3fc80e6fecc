KALVT = $(or $(CARGO_TARGET_DIR),target)/release/kalvt
VENV = .venv
PYTHON ?= $(VENV)/bin/python
BASE_PYTHON ?= python3

CONVERGENCE = build/convergence
BENCH_POINTS = build/bench/points
NOMINAL_LIB = build/lib/kalvt_sg13g2_seq_nominal_1p20V_25C.lib
YIELD_LIB = build/lib/kalvt_sg13g2_seq_yield_1p20V_25C.lib
YIELD_DELAY_VIEW = build/lib/delay/kalvt_sg13g2_seq_yield_1p20V_25C.lib
YIELD_POINT = yield_1p20V_25C
VT_POINTS = yield_1p32V_m40C yield_1p32V_125C
HOT_POINT = yield_1p32V_125C
RELEASE_POINTS = yield_1p08V_m40C yield_1p08V_25C yield_1p08V_125C yield_1p20V_m40C yield_1p20V_25C yield_1p20V_125C \
	yield_1p32V_m40C yield_1p32V_25C yield_1p32V_125C

.PHONY: release library release-check ci-library compare-searches unseen-rows-library full-bracket-reference check-yield check-vt check-corner-delay-view delay-view-yield \
	sensitivity-yield sensitivity-report test yield-figures convergence-reference compare-convergence

release:
	cargo build --release

library: release
	$(KALVT) characterise --config configs/main.toml

# the release scope on the main job's libraries: the own checks of every yield point, each run
# whatever failed before it, then signoff
release-check: release
	failed=""; \
	for point in $(RELEASE_POINTS); do \
		$(KALVT) check-signs --sensitivity build/sensitivity/$$point.json || failed="$$failed $$point:signs"; \
		$(KALVT) check-nonlinearity --point $$point || failed="$$failed $$point:nonlinearity"; \
		$(KALVT) check-corner --config configs/main.toml --point $$point || failed="$$failed $$point:corner"; \
		$(KALVT) check-unseen --config configs/main.toml --point $$point --library build/lib/kalvt_sg13g2_seq_$$point.lib \
			|| failed="$$failed $$point:unseen"; \
	done; \
	signoff run signoff/kalvt-release.toml || failed="$$failed signoff"; \
	if [ -n "$$failed" ]; then echo "release-check failed:$$failed"; exit 1; fi

ci-library: release
	$(KALVT) characterise --config configs/ci.toml

# every searched value of the CI library against the sample searched over the whole bracket at 1 ps
compare-searches: release
	$(KALVT) compare-tables --reference tests/cases/searches/full_bracket_nominal_1p20V_25C.lib \
		--library build/lib/kalvt_sg13g2_seq_nominal_1p20V_25C.lib --tolerance-ps 2 --pending signoff/pending

# the library of the listed unseen points at 1.08 V, -40 C (tests/cases/unseen/rows.toml): the main
# job's two flip-flops of its rows at that point, after the nominal point that starts their searches;
# it leaves libraries of those two cells alone under build/lib, so run make library again before
# make release-check
unseen-rows-library: release
	$(KALVT) characterise --config configs/main.toml --cell sg13g2_dfrbp_1 --cell sg13g2_dfrbpq_1 \
		--point nominal_1p20V_25C --point yield_1p08V_m40C
	cp build/lib/kalvt_sg13g2_seq_yield_1p08V_m40C.lib tests/cases/unseen/yield_1p08V_m40C.lib

# that reference afresh, from the nominal library of a CI build
full-bracket-reference: release
	$(KALVT) full-bracket --config configs/ci.toml --point nominal_1p20V_25C --library $(NOMINAL_LIB) \
		--output tests/cases/searches/full_bracket_nominal_1p20V_25C.lib

# own checks of the yield point, on the CI build
check-yield: release
	$(KALVT) check-signs --sensitivity build/sensitivity/$(YIELD_POINT).json
	$(KALVT) check-nonlinearity --point $(YIELD_POINT)
	$(KALVT) check-corner --config configs/ci.toml --point $(YIELD_POINT)
	$(KALVT) check-unseen --config configs/ci.toml --point $(YIELD_POINT) --library $(YIELD_LIB)

# own checks of the 1.32 V yield points of sg13g2_dfrbp_1, and the 125 C table point against a fresh deck
check-vt: release
	for point in $(VT_POINTS); do \
		$(KALVT) check-signs --sensitivity build/sensitivity/$$point.json || exit 1; \
		$(KALVT) check-nonlinearity --point $$point || exit 1; \
		$(KALVT) check-corner --config configs/ci.toml --point $$point || exit 1; \
		$(KALVT) check-unseen --config configs/ci.toml --point $$point --library build/lib/kalvt_sg13g2_seq_$$point.lib \
			--cell sg13g2_dfrbp_1 || exit 1; \
	done
	$(KALVT) check-fresh --config configs/ci.toml --point $(HOT_POINT) --library build/lib/kalvt_sg13g2_seq_$(HOT_POINT).lib

# what the planted delta-Vt sign faults remake and run: the delay tables of sg13g2_dfrbp_1 at the
# yield point, the only tables that the corner check reads, at the setting of the build before
# them, which a flipped sign leaves as it is because k takes |α| and |β|; and the yield point's
# sensitivities
delay-view-yield: release
	$(KALVT) characterise --config configs/ci.toml --cell sg13g2_dfrbp_1 --point $(YIELD_POINT) --delay-only --stored-setting

sensitivity-yield: release
	$(KALVT) sensitivity --config configs/ci.toml --point $(YIELD_POINT)

check-corner-delay-view: release
	$(KALVT) check-corner --nominal $(NOMINAL_LIB) --corner $(YIELD_DELAY_VIEW) --cell sg13g2_dfrbp_1

check-signs: release
	$(KALVT) check-signs --sensitivity build/sensitivity/$(YIELD_POINT).json

sensitivity-report: release
	$(KALVT) report-sensitivity --config configs/ci.toml --point $(YIELD_POINT) --output reports/sensitivity_1p20V_25C.md

# scipy and pytest for the cross-check of the yield bounds, in a venv made when it is missing
$(VENV)/installed: python/requirements.txt
	[ -x $(VENV)/bin/python ] || $(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r python/requirements.txt
	touch $@

test: release $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
	cargo test --release
	KALVT=$(KALVT) $(PYTHON) -m pytest -q python/tests bench/test_profile.py bench/test_pushout_slopes.py
	bash bench/test_points.sh
	bash bench/test_searches.sh

yield-figures: release
	$(KALVT) yield-figures --cases tests/cases/yield --output reports/yield_figures.md

# the yield point's tables at a fixed 0.5 ps step, at the indices of the CI library
convergence-reference: release
	$(KALVT) convergence-reference --config configs/ci.toml --point $(YIELD_POINT) --library $(YIELD_LIB) \
		--output $(CONVERGENCE)/reference.json

# the two run folders of bench/points.sh against the reference
compare-convergence: release
	for side in base new; do \
		$(KALVT) convergence-figures --run-folder $(BENCH_POINTS)/$$side --point $(YIELD_POINT) \
			--output $(CONVERGENCE)/$$side.json || exit 1; \
	done
	$(KALVT) compare-convergence --reference $(CONVERGENCE)/reference.json --base $(CONVERGENCE)/base.json \
		--new $(CONVERGENCE)/new.json
