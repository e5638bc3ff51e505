SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op levels ac psrr noise offset linearity overload overload_hard power func stability startup threshold one_cell \
	ac_ambient func_ambient ambient_step burst

# python from the project's own environment, made from requirements.txt on first use
# signoff's post scripts call python3, so the environment comes first on the path
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# the drawn leaves, each written by its own script layout/LEAF.py
LEAVES := core clamp comb2 lpf restore balun bias
GDS := $(LEAVES:%=build/gds/%.gds)

.PHONY: test pytest signoff tt venv $(BENCHES)

venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the whole circuit at one corner, every bench
tt: $(BENCHES)

$(BENCHES): $(GDS) | $(VENV)/bin/python
	$(SIGNOFF) sim signoff/tica.toml $@ --corner $(CORNER)

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: $(GDS) | $(VENV)/bin/python
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

# devices inside the core, on its schematic
PROBES := op_devices ac_devices noise_devices linearity_devices

.PHONY: probes
probes: venv
	$(SIGNOFF) sim signoff/tica.toml $(PROBES) --corner $(CORNER) --schematic --samples 0 -j 3

# the shortest benches at every crossing of the specification's ranges
# CROSSINGS narrows the run to some corners, with commas between them
.PHONY: crossings
crossings: $(GDS) | $(VENV)/bin/python
	$(PYTHON) tools/crossings.py $(if $(CROSSINGS),--corners $(CROSSINGS))

# design experiments on a patched copy of the project, against the clean one
.PHONY: noise-nsink-short stability-weak-load noise-attempts psrr-paths
noise-nsink-short: venv
	$(PYTHON) tools/variant.py benches/variants/nsink_filter_shorted.patch noise in_ua --corners tt,ss_hot,ff_cold

stability-weak-load: venv
	$(PYTHON) tools/variant.py benches/variants/weak_booster_load.patch stability \
		booster1_pm_deg,booster2_pm_deg,booster3_pm_deg,booster4_pm_deg --corners tt,ss_hot,ff_cold

# the three attempts on the noise stretch, each against the clean project at every corner
NOISE_ATTEMPTS := noise_booster_current noise_r1_higher noise_booster_and_r1
noise-attempts: venv
	@for attempt in $(NOISE_ATTEMPTS); do \
		for bench in noise ac; do \
			$(PYTHON) tools/variant.py benches/variants/$$attempt.patch $$bench in_ua,zt_db,bw_mhz \
				--corners tt,ss_hot,ss_cold,ff_cold,ff_hot || exit 1; \
		done; \
		$(PYTHON) tools/variant.py benches/variants/$$attempt.patch power p_mw --corners tt || exit 1; \
		$(PYTHON) tools/variant.py benches/variants/$$attempt.patch noise_devices \
			contrib_booster_uv,contrib_sink_uv,contrib_r1_uv,contrib_m1_uv,contrib_m3_uv,contrib_rs_uv,contrib_photodiode_uv,contrib_balun_uv,contrib_comb2_uv,contrib_core_other_uv,contrib_total_uv \
			--corners tt,ff_hot || exit 1; \
	done

# the three attempts at the restorer's hold, each against the clean project at every corner
HOLD_ATTEMPTS := hold_window_pairs hold_tail_on_x hold_tail_on_x_cascoded
.PHONY: hold-attempts
hold-attempts: venv
	@status=0; for attempt in $(HOLD_ATTEMPTS); do \
		$(PYTHON) tools/variant.py benches/variants/$$attempt.patch overload_ambient err_mv,err_100ns_mv,worst_mv \
			--corners tt,ss_hot,ss_cold,ff_cold,ff_hot || status=1; \
		for bench in ambient_step:err_mv linearity:dev_pct threshold:clamp_ua ac_ambient:bw_mhz; do \
			$(PYTHON) tools/variant.py benches/variants/$$attempt.patch $${bench%%:*} $${bench#*:} \
				--corners tt,ss_hot,ss_cold,ff_cold,ff_hot || status=1; \
		done; \
	done; exit $$status

# the drawn leaves; core-png draws doc/core.png from the core (layout/png.py)
KLAYOUT ?= klayout
.PHONY: gds core-png
gds: venv
	@for leaf in $(LEAVES); do $(PYTHON) layout/$$leaf.py build/gds/$$leaf.gds || exit 1; done

build/gds/%.gds: layout/%.py layout/devices.py | $(VENV)/bin/python
	$(PYTHON) layout/$*.py $@

core-png: $(GDS)
	$(KLAYOUT) -zz -rd gds=build/gds/core.gds -rd png=doc/core.png -rd width=900 -r layout/png.py

# plots of the datasheet, drawn into doc/ from the last signoff run of the whole circuit and from the layout
RUN_NAME ?= last signoff run of signoff/tica.toml
.PHONY: datasheet
datasheet: core-png walk
	$(PYTHON) tools/datasheet.py --run build/signoff/tica --run-name "$(RUN_NAME)"

# the channel model at one corner, fitted by the command bench that signoff runs
.PHONY: model walk
model: $(GDS) | $(VENV)/bin/python
	$(SIGNOFF) sim signoff/tica.toml model --corner $(CORNER) --out build/model/run-$(CORNER)
	cp build/model/run-$(CORNER)/spec/model/$(CORNER)/params.json build/model/$(CORNER).json

# walk error of every corner, from the model and the clamp threshold of the last signoff run
walk: venv
	$(PYTHON) tools/walk.py --run build/signoff/tica --run-name "$(RUN_NAME)"

# the paths of the supply ripple: each branch of the supply alone, with the cells as drawn and nearly without junction,
# then the cells alone on the schematic and on the drawn core (that patch leaves the core alone)
PSRR_PATHS := psrr_ripple_input psrr_ripple_comb1 psrr_ripple_bias psrr_ripple_restore psrr_ripple_back
psrr-paths: $(GDS) | $(VENV)/bin/python
	@for path in $(PSRR_PATHS); do \
		$(PYTHON) tools/variant.py benches/variants/$$path.patch psrr psrr_db,psrr_mhz,in_ripple_at_1meg,in_ripple_at_300meg \
			--corners tt,ss_hot,ss_cold,ff_cold,ff_hot || exit 1; \
		$(PYTHON) tools/variant.py benches/variants/psrr_cells_small.patch,benches/variants/$$path.patch psrr psrr_db,psrr_mhz,in_ripple_at_1meg,in_ripple_at_300meg \
			--corners tt,ss_hot,ss_cold,ff_cold,ff_hot || exit 1; \
	done
	$(PYTHON) tools/variant.py benches/variants/psrr_cells_small.patch psrr psrr_db,psrr_mhz,in_ripple_at_1meg,in_ripple_at_300meg --corners tt,ss_hot,ss_cold,ff_cold,ff_hot
	$(PYTHON) tools/variant.py benches/variants/psrr_cells_small.patch psrr psrr_db,psrr_mhz,in_ripple_at_1meg,in_ripple_at_300meg --corners tt,ss_hot,ss_cold,ff_cold,ff_hot --extracted
