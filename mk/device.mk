# Device characterisation (benches/device, ovflow/device/{bench,check}.py): npn13G2 CE and cascode
# units over current density, Nx and corners -> build/device/<corner>/sweep_*.csv, summary.toml
DEVICE_CORNERS := typ slow fast
DEVICE_OUT     := $(BUILD)/device
DEVICE_LONG    := $(DEVICE_CORNERS:%=device-long-%)
DEVICE_SHORT   := $(DEVICE_CORNERS:%=device-short-%)

.PHONY: device device-short $(DEVICE_LONG) $(DEVICE_SHORT)

device: $(DEVICE_LONG) ## long: 3 corners, Nx 1..10, 0.1 mA steps, L/V comparison
	$(PY) -m ovflow.device.check --out $(DEVICE_OUT) --self-test

device-short: $(DEVICE_SHORT) ## short (CI): 3 corners, Nx 1/4/10, 0.25 mA steps
	$(PY) -m ovflow.device.check --out $(DEVICE_OUT) --self-test

$(DEVICE_LONG): device-long-%: venv kit
	$(PY) -m ovflow.device.bench --corner $* --form long --out $(DEVICE_OUT)

$(DEVICE_SHORT): device-short-%: venv kit
	$(PY) -m ovflow.device.bench --corner $* --form short --out $(DEVICE_OUT)

# The time-step ladder of one driven unit (ovflow/device/tstep.py, report only): why the
# drive sweep's step check reads the figures and not raw average base currents.
.PHONY: device-tstep
device-tstep: venv kit ## one Nx=4 unit driven into quasi-saturation at T/128..T/2048 (short: ..T/512)
	$(PY) -m ovflow.device.tstep --form $(FORM) --out $(DEVICE_OUT)

# docs/device.md's measured tables from this run (ovflow/report/device.py): the doc is read and
# the page written into build/docs/ (`make docs-update` takes it into docs/); the short form
# renders the same region into build/device/ so that make test runs the generator.
.PHONY: device-doc device-doc-short
device-doc: device | venv ## docs/device.md's measured tables from this run, into build/docs/
	$(PY) -m ovflow.report.device --doc docs/device.md --out $(DOCS_OUT)/device.md
device-doc-short: device-short | venv ## the same tables from the short run, into build/device/
	$(PY) -m ovflow.report.device --out $(DEVICE_OUT)/device-short.md

MAIN_TARGETS += device device-tstep device-doc
TEST_TARGETS += device-short device-tstep device-doc-short
