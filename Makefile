# Korq build and test entry points

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONPATH := $(CURDIR)/model
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# the drawn korq_ota and its extracted netlist with the fingers merged, which
# signoff/korq.toml and signoff/korq_ota.toml simulate
OTA_GDS := build/gds/korq_ota.gds
OTA_EXTRACTED := build/extracted/korq_ota_merged.spice

.PHONY: all venv test unit signoff ringdown ctrl table clean
# a recipe that fails leaves no half-written target behind
.DELETE_ON_ERROR:

all: venv

# python environment for the model, the fit and the benches' scripts
venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# unit tests, then every sign-off configuration whole
test: unit signoff

unit: venv
	$(PYTHON) -m pytest tests -q

# The configurations run side by side, each into its own log, printed when
# both have ended: the drawn OTA's short run fills the cores that the long
# run's last benches leave idle
signoff: venv extract
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config (log: build/logs/$$(basename $$config .toml).log)"; \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# the main job: typical ring-down at the mid codes, the pick and the trimmed ring-down,
# on the drawn and extracted korq_ota (built first if it is missing or out of date)
ringdown: venv $(OTA_EXTRACTED)
	signoff sim signoff/korq.toml filter_trim --corner tt --samples 0

# korq_ctrl's RTL benches run directly, without signoff (which runs them as
# ctrl_bench and ctrl_reset); fails on any failed check or unknown output
ctrl: venv
	mkdir -p build/ctrl
	SIGNOFF_DIR=$(CURDIR)/build/ctrl $(PYTHON) benches/ctrl_bench.py > build/ctrl/ctrl_bench.txt
	SIGNOFF_DIR=$(CURDIR)/build/ctrl $(PYTHON) benches/ctrl_reset.py > build/ctrl/ctrl_reset.txt
	@cat build/ctrl/ctrl_bench.txt build/ctrl/ctrl_reset.txt
	@grep -qx 'failures = 0' build/ctrl/ctrl_bench.txt || { echo "ctrl_bench: failed checks, see build/ctrl/ctrl_bench.log"; exit 1; }
	@grep -qx 'unknown_outputs = 0' build/ctrl/ctrl_reset.txt || { echo "ctrl_reset: unknown outputs, see build/ctrl/ctrl_reset.log"; exit 1; }

# korq_ctrl through the sky130hd flow (signoff runs it as ctrl_flow): routed
# slack at both corners, DRC markers, antenna violations; ORFS's own results
# stay in build/ctrl_flow/orfs
.PHONY: ctrl-flow
ctrl-flow: venv
	mkdir -p build/ctrl_flow
	SIGNOFF_DIR=$(CURDIR)/build/ctrl_flow $(PYTHON) benches/ctrl_flow.py > build/ctrl_flow/figures.txt
	@cat build/ctrl_flow/figures.txt

# README results table from the last run's spec/table.md
table: venv
	$(PYTHON) scripts/results_table.py

# datasheet plots into doc/ from a sign-off run's folder: the OTA loop gain and
# the model's bandpass at tt, f0 and Q before and after trim over corners
# (make plots RUN=DIR RUN_NAME="footer words"; RUN defaults to make signoff's)
RUN ?= build/signoff/korq
RUN_NAME ?= $(RUN)

# $(call need_run,FILES): stop with what to run first unless RUN holds FILES
define need_run
@for file in $(1); do \
  test -f "$(RUN)/$$file" || { \
    echo "make $@: there is no $(RUN)/$$file."; \
    echo "make $@ reads a whole sign-off run of signoff/korq.toml: run 'make test' first (it writes build/signoff/korq),"; \
    echo "or give the folder of such a run as RUN=DIR."; \
    exit 1; }; \
done
endef

.PHONY: plots
plots: venv
	$(call need_run,spec/ota_ac/tt/ota_ac_bode.txt spec/model_q/tt/model_q_caps.txt spec/model_q/tt/command.log spec/values.csv)
	$(PYTHON) scripts/plot_bode.py $(RUN)/spec/ota_ac/tt/ota_ac_bode.txt doc/ota_bode_tt.png "$(RUN_NAME), ota_ac tt"
	$(PYTHON) scripts/plot_response.py $(RUN)/spec/model_q/tt/model_q_caps.txt $(RUN)/spec/model_q/tt/command.log \
	  doc/response_tt.png "$(RUN_NAME), model_q tt"
	$(PYTHON) scripts/plot_corners.py $(RUN)/spec/values.csv doc/trim_corners.png "$(RUN_NAME)"

# records too long for CI, from the model of a sign-off run's model_q at tt:
# f0 and Q at every trim code (the bandpass response is drawn by make plots)
.PHONY: records
records: venv
	$(call need_run,spec/model_q/tt/model_q_model.json)
	$(PYTHON) scripts/model_codes.py $(RUN)/spec/model_q/tt/model_q_model.json doc/model_codes.md "$(RUN_NAME), model_q tt"

# corner crossings, outside CI, on the drawn and extracted korq_ota
# Copy the table even when a row misses, because the misses are what it records.
.PHONY: crossings
crossings: venv $(OTA_EXTRACTED)
	signoff run crossings/korq_crossings.toml --out build/crossings; status=$$?; \
	test -f build/crossings/spec/table.md || exit 2; \
	{ echo "Generated by \`signoff run crossings/korq_crossings.toml --out build/crossings\` (make crossings) at commit $$(git rev-parse --short HEAD). Do not edit by hand."; \
	  echo; cat build/crossings/spec/table.md; } > doc/crossings_table.md; \
	echo "wrote doc/crossings_table.md"; exit $$status

# records outside CI on the drawn and extracted korq_ota: ota_cm at ss_hot
# with 16 mismatch samples, and ota_cm's disturbances in the filter's loads
# switched by the clock generator's phases at the four corners; each record is
# written even when a row misses, because the misses are what it records
CM_MISMATCH = signoff sim signoff/korq.toml ota_cm --corner ss_hot --samples 16 --out build/records/cm_mismatch
CM_CLOCKED = signoff sim records/korq_records.toml ota_cm_clocked --samples 0 --out build/records/cm_clocked

LINEARITY = signoff sim records/korq_records.toml ringdown_linearity --samples 0 --out build/records/linearity

.PHONY: cm-mismatch cm-clocked linearity
cm-mismatch: venv $(OTA_EXTRACTED)
	$(CM_MISMATCH); status=$$?; \
	$(PYTHON) scripts/record_runs.py build/records/cm_mismatch ota_cm doc/ota_cm_mismatch_ss_hot.md \
	  "$(CM_MISMATCH)" cm_settle_ns:max cm_peak_mv:min cm_overshoot_pct:max cm_pm_deg:min || exit 2; \
	exit $$status

cm-clocked: venv $(OTA_EXTRACTED)
	$(CM_CLOCKED); status=$$?; \
	$(PYTHON) scripts/record_runs.py build/records/cm_clocked ota_cm_clocked doc/ota_cm_clocked.md \
	  "$(CM_CLOCKED)" cm_clocked_settle_ns:max cm_clocked_event_settle_ns:max cm_clocked_late_error_mv:max \
	  cm_clocked_peak_mv:min cm_clocked_overshoot_hold_pct:max cm_clocked_overshoot_int_pct:max || exit 2; \
	exit $$status

# the mid-code ring-down at about 0.1 and 0.4 V peak at the four corners,
# outside CI: f0 and Q against the amplitude (bottom-plate sampling)
linearity: venv $(OTA_EXTRACTED)
	$(LINEARITY); status=$$?; \
	$(PYTHON) scripts/record_runs.py build/records/linearity ringdown_linearity doc/ringdown_linearity.md \
	  "$(LINEARITY)" peak_small_v:max peak_large_v:max q_small:max q_large:max \
	  f0_change_pct:max q_change_pct:max || exit 2; \
	exit $$status

# the model's capacitor mismatch, outside CI: every capacitor of korq_top as
# 200 mismatch samples draw it (the listing alone, no analysis), then 10,000
# parts drawn by the model and trimmed, into doc/model_mismatch.md
CAP_SAMPLES_OUT ?= build/records/cap_samples
CAP_SAMPLES = signoff sim records/korq_records.toml cap_samples --corner tt --samples 200 --schematic -j 2 \
  --out $(CAP_SAMPLES_OUT)

.PHONY: cap-mismatch
cap-mismatch: venv
	$(CAP_SAMPLES) || exit 2
	$(PYTHON) scripts/cap_mismatch.py doc/model_mismatch.md --parts 10000 --seed 1 \
	  --samples-run $(CAP_SAMPLES_OUT) --command "$(CAP_SAMPLES)"

# row 7 where the model's terms matter, outside CI: model_q at the four
# corners at the datasheet's 10 uA into ibias, at 35 uA (the OTAs' gain near
# 51 dB at tt, their settling unchanged) and at 3 uA (their settling residue
# near 2% at tt), then at tt on a patched copy of the project with the
# planted vbnc fault (the OTA's gain about 17 dB lower); each with the ideal
# capacitor-ratio model beside the model, into doc/model_terms.md, written
# even when a row misses
MODEL_TERMS_OUT ?= build/records/model_terms
MODEL_TERMS = signoff sim signoff/korq.toml model_q --samples 0 --at ibias=1e-5,3.5e-5,3e-6 -j 3 --out $(MODEL_TERMS_OUT)
VBNC_PATCH = tests/faults/vbnc_diode_length.patch
MODEL_TERMS_VBNC_OUT ?= build/records/model_terms_vbnc
MODEL_TERMS_VBNC = signoff sim signoff/korq.toml model_q --corner tt --samples 0 -j 1 --out $(abspath $(MODEL_TERMS_VBNC_OUT))

.PHONY: model-terms
model-terms: venv $(OTA_EXTRACTED)
	$(MODEL_TERMS); status=$$?; \
	$(PYTHON) scripts/model_terms.py on-copy $(VBNC_PATCH) "$(MODEL_TERMS_VBNC)" || status=1; \
	$(PYTHON) scripts/model_terms.py record doc/model_terms.md $(MODEL_TERMS_OUT) "$(MODEL_TERMS)" \
	  $(MODEL_TERMS_VBNC_OUT) "$(MODEL_TERMS_VBNC), on a copy of the project with $(VBNC_PATCH) applied" || exit 2; \
	exit $$status

# the typical model that ships with the IP and that the trim pick reads
# (filter_trim, python -m korq.trim --model): korq_top's capacitors as a run
# at tt with no mismatch sample lists them, no analysis (a few seconds)
TYPICAL_OUT ?= build/records/typical_tt
TYPICAL_RUN = signoff sim records/korq_records.toml cap_samples --corner tt --samples 0 --schematic \
  --out $(TYPICAL_OUT)

.PHONY: typical-model
typical-model: venv
	$(TYPICAL_RUN) || exit 2
	$(PYTHON) scripts/typical_model.py $(TYPICAL_OUT) model/korq/typical.json --command "$(TYPICAL_RUN)"

# korq_ota layout: build/gds/korq_ota.gds from layout/korq_ota.py (KLayout's Python)
PYTHON_EXE ?= /opt/eda/bin/python

define draw_ota
@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { \
  echo "make $@: $(PYTHON_EXE) cannot import klayout.db: give PYTHON_EXE=a Python with KLayout's module"; exit 1; }
$(PYTHON_EXE) layout/korq_ota.py
endef

# korq_ota extracted by signoff (Magic), its fingers merged for simulation
define extract_ota
signoff extract layout/korq_ota_extract.toml korq_ota --to build/magic --out build/signoff/korq_ota_extract
mkdir -p build/extracted
python3 scripts/merge_fingers.py build/magic/korq_ota.spice $(OTA_EXTRACTED)
endef

# make layout and make extract always redo their work (signoff's planted layout
# fault rebuilds with make layout); the files below are remade only when older
# than their sources, for the targets that simulate the drawn OTA
.PHONY: layout extract
layout:
	$(draw_ota)

extract: layout
	$(extract_ota)

$(OTA_GDS): layout/korq_ota.py spice/korq_ota.spice
	$(draw_ota)

$(OTA_EXTRACTED): $(OTA_GDS) layout/korq_ota_extract.toml spice/korq_ota.spice scripts/merge_fingers.py
	$(extract_ota)

clean:
	rm -rf build $(VENV)
