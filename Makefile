# Romad: benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
# a Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run test check signoff sim layout model picture mismatch draws ramp accuracy distortion datasheet plots figures schematic wiring clean

all: check

# whole circuit at typical: the function bench
run: layout model
	$(SIGNOFF) sim signoff/romad.toml function --corner tt

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing: make sim BENCH=loop CORNER=ss_cold
BENCH ?= function
CORNER ?= tt
sim: layout model
	$(SIGNOFF) sim signoff/romad.toml $(BENCH) --corner $(CORNER)

# signoff empties build/signoff/NAME at every run of that configuration, so the datasheet keeps copies
signoff:
	@mkdir -p build/datasheet
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
		name=$$(basename $$config .toml); \
		cp build/signoff/$$name/spec/values.csv build/datasheet/$$name.values.csv; \
	done

# every leaf drawn by its own script under layout/; signoff builds nothing, so check draws them first
LEAVES := $(filter-out primitives render,$(basename $(notdir $(wildcard layout/*.py))))
layout: $(LEAVES:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/primitives.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# picture of the drawn leaves for the README; generated, and committed as a small PNG
picture: layout
	$(KLAYOUT_PYTHON) layout/render.py doc/romad_leaves.png $(addprefix build/gds/,romad_core.gds romad_stage2.gds romad_bias.gds romad_pd.gds romad_fb.gds)

# the Verilog-A model, compiled for ngspice; signoff/romad.toml loads it
model: build/model/romad.osdi

build/model/romad.osdi: model/romad.va
	mkdir -p build/model
	openvaf model/romad.va -o $@

check: test layout model signoff

# runs outside CI, recorded in Runs outside CI (doc/)
mismatch: layout model
	$(SIGNOFF) sim signoff/romad.toml trim --corner tt --samples 300

# two further draws of the 30 samples that CI trims, with seeds other than CI's
DRAW_SEEDS := 2 3
draws: layout model
	for seed in $(DRAW_SEEDS); do \
		$(SIGNOFF) sim signoff/romad.toml trim --corner tt --samples 30 --seed $$seed --out build/draws/seed$$seed | head -1; \
	done

# the linearity bench's settled levels against a slow input ramp, at the crossing where the transfer bowed most
RAMP_CORNER := fs_hot_low
ramp: layout model
	mkdir -p build/ramp
	printf '%s\n' 'include = "signoff/romad_crossings.toml"' '' '[[bench]]' 'name = "inl_ramp"' \
		'deck = "benches/inl_ramp.sp"' > build/ramp/romad_ramp.toml
	$(SIGNOFF) sim build/ramp/romad_ramp.toml inl inl_ramp --corner $(RAMP_CORNER) -j 2 --out build/ramp/$(RAMP_CORNER) | head -2

# The settling decks again at reltol 1e-6, to show that their figures do not hang on the tolerance.
ACCURACY_BENCHES := settle function wake
accuracy: layout model
	mkdir -p build/accuracy
	echo 'include = "signoff/romad.toml"' > build/accuracy/romad_accuracy.toml
	for bench in $(ACCURACY_BENCHES); do \
		sed 's/^.option reltol=1e-5/.option reltol=1e-6/' benches/$$bench.sp > build/accuracy/$$bench.sp; \
		printf '\n[[bench]]\nname = "%s_fine"\ndeck = "build/accuracy/%s.sp"\n' $$bench $$bench >> build/accuracy/romad_accuracy.toml; \
	done
	for bench in $(ACCURACY_BENCHES); do for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim build/accuracy/romad_accuracy.toml $${bench}_fine --corner $$corner | head -1; \
	done; done

# 10 kHz sine over the whole output range: the model bench fits the model at each corner and runs
# 16 periods on it and, as its check, 4 periods on the transistors. The crossings have no model bench
# of their own, so each configuration gets a throw-away copy with one.
DISTORTION_CORNERS := tt ss_cold ff_hot
DISTORTION_CROSSINGS := fs_hot_low
distortion: layout model
	mkdir -p build/distortion
	for config in romad romad_crossings; do \
		printf '%s\n' "include = \"signoff/$$config.toml\"" '' '[[bench]]' 'name = "distortion"' \
			'command = "python3 -m romad_model --sine"' 'cell = "romad_core"' > build/distortion/$${config}_distortion.toml; \
	done
	for corner in $(DISTORTION_CORNERS); do \
		$(SIGNOFF) sim build/distortion/romad_distortion.toml distortion --corner $$corner -j 1 --out build/distortion/$$corner | head -1; \
	done
	for corner in $(DISTORTION_CROSSINGS); do \
		$(SIGNOFF) sim build/distortion/romad_crossings_distortion.toml distortion --corner $$corner -j 1 --out build/distortion/$$corner | head -1; \
	done

# every bench of the two models configurations outside sign-off, on the extracted leaves (figures)
# and on the schematics (schematic), for the wiring table
MODELS_CONFIGS := romad romad_crossings
figures schematic: layout model
	for name in $(MODELS_CONFIGS); do \
		benches=$$(grep -A1 '^\[\[bench\]\]' signoff/$$name.toml | sed -n 's/^name = "\(.*\)"/\1/p'); \
		$(SIGNOFF) sim signoff/$$name.toml $$benches $(if $(filter schematic,$@),--schematic) -j $(or $(JOBS),8) \
			--out build/$@/$$name | tail -1; \
	done

# each row on the extracted leaves beside the schematics, from make figures and make schematic
wiring:
	$(PYTHON) doc/wiring_table.py $(foreach name,$(MODELS_CONFIGS),--config signoff/$(name).toml \
		build/figures/$(name)/spec/values.csv build/schematic/$(name)/spec/values.csv) --out doc/wiring_rows.rst

# datasheet tables, from the copies that the signoff target keeps in build/datasheet
datasheet:
	$(PYTHON) doc/datasheet_table.py \
		--values signoff/romad.toml build/datasheet/romad.values.csv \
		$(foreach leaf,romad_core romad_stage2 romad_bias romad_pd romad_fb,--values signoff/$(leaf).toml build/datasheet/$(leaf).values.csv) \
		--crossings signoff/romad_crossings.toml build/datasheet/romad_crossings.values.csv

# datasheet plots: one folder a run under build/plots, two simulations at a time on one thread each.
# TRIM_RUN=build/signoff/romad.sim.trim plots the 300 samples of make mismatch in place of 30.
# A corner other than tt, ss_cold and ff_hot is a crossing, and runs from signoff/romad_crossings.toml.
TRIM_RUN ?=
# The linearity plot shows one crossing beside the three corners. fs_hot_low has the worst inl of
# the crossings and the least pair headroom (signoff/pending), so it stays fixed until a run says otherwise.
INL_CROSSING := fs_hot_low
PLOT_RUNS := settle:tt settle:ss_cold settle:ff_hot loop:tt wake:tt noise:tt model:tt $(if $(TRIM_RUN),,trim:tt) \
	inl:tt inl:ss_cold inl:ff_hot inl:$(INL_CROSSING)
plots: layout model
	mkdir -p build/plots
	printf '%s\n' $(PLOT_RUNS) | xargs -P 2 -I RUN sh -c '\
		bench=$${0%%:*}; corner=$${0#*:}; samples=; [ $$bench = trim ] && samples="--samples 30"; \
		case $$corner in tt|ss_cold|ff_hot) config=signoff/romad.toml;; *) config=signoff/romad_crossings.toml;; esac; \
		$(SIGNOFF) sim $$config $$bench --corner $$corner $$samples -j 1 --out build/plots/$${bench}_$$corner \
			> build/plots/$${bench}_$$corner.log \
			|| echo "plots: $$bench at $$corner failed or missed a row, see build/plots/$${bench}_$$corner.log"' RUN
	$(PYTHON) doc/plots.py --runs build/plots --trim $(or $(TRIM_RUN),build/plots/trim_tt) --model build/plots/model_tt \
		--inl-crossing $(INL_CROSSING)

clean:
	rm -rf build .pytest_cache
