SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op levels ac noise offset linearity overload power func stability startup one_cell

.PHONY: test pytest signoff tt $(BENCHES)

# the whole circuit at one corner, every bench
tt: $(BENCHES)

$(BENCHES):
	$(SIGNOFF) sim signoff/tica.toml $@ --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

# devices inside the core, on its schematic
PROBES := op_devices ac_devices noise_devices linearity_devices

.PHONY: probes
probes:
	$(SIGNOFF) sim signoff/tica.toml $(PROBES) --corner $(CORNER) --schematic --samples 0 -j 3

# the shortest benches at every crossing of the specification's ranges
# CROSSINGS narrows the run to some corners, with commas between them
.PHONY: crossings
crossings:
	$(PYTHON) tools/crossings.py $(if $(CROSSINGS),--corners $(CROSSINGS))

# design experiments on a patched copy of the project, against the clean one
.PHONY: noise-nsink-short stability-weak-load
noise-nsink-short:
	$(PYTHON) tools/variant.py benches/variants/nsink_filter_shorted.patch noise in_ua --corners tt,ss_hot,ff_cold

stability-weak-load:
	$(PYTHON) tools/variant.py benches/variants/weak_booster_load.patch stability \
		booster1_pm_deg,booster2_pm_deg,booster3_pm_deg,booster4_pm_deg --corners tt,ss_hot,ff_cold

# the drawn core: layout/core.py writes build/gds/core.gds; core-png draws doc/core.png from it (layout/png.py)
KLAYOUT ?= klayout
.PHONY: gds core-png
gds:
	$(PYTHON) layout/core.py build/gds/core.gds

core-png: gds
	$(KLAYOUT) -zz -rd gds=build/gds/core.gds -rd png=doc/core.png -rd width=900 -r layout/png.py

# plots of the datasheet, drawn into doc/ from the last signoff run of the whole circuit and from the layout
RUN_NAME ?= last signoff run of signoff/tica.toml
.PHONY: datasheet
datasheet: core-png walk
	$(PYTHON) tools/datasheet.py --run build/signoff/tica --run-name "$(RUN_NAME)"

# the channel model at one corner, fitted by the command bench that signoff runs
.PHONY: model walk
model: gds
	$(SIGNOFF) sim signoff/tica.toml model --corner $(CORNER) --out build/model/run-$(CORNER)
	cp build/model/run-$(CORNER)/spec/model/$(CORNER)/params.json build/model/$(CORNER).json

# walk error of every corner, from the model and the clamp threshold of the last signoff run
walk:
	$(PYTHON) tools/walk.py --run build/signoff/tica --run-name "$(RUN_NAME)"
