# HDL21 VENV

PYTHON ?= python3.11

# Pin the build tools as well and build without isolation, because hdl21, sky130-hdl21, vlsir and
# vlsirtools ship as sdists only
HDL21_BUILD_TOOLS = flit_core==3.12.0 setuptools==84.2.1
HDL21_PACKAGES = hdl21==7.0.0 sky130-hdl21==7.0.0 vlsir==7.0.0 vlsirtools==7.0.0 \
	pydantic==2.6.4 pydantic-core==2.16.3 annotated-types==0.8.0 typing-extensions==4.16.0 \
	protobuf==4.25.9 numpy==2.4.6 pandas==3.1.2 python-dateutil==4.0.0 tzdata==2026.6

.venv-hdl21/.done: cells/hdl21.mk
	rm -rf .venv-hdl21
	$(PYTHON) -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --disable-pip-version-check $(HDL21_BUILD_TOOLS)
	.venv-hdl21/bin/pip install --disable-pip-version-check --no-build-isolation $(HDL21_PACKAGES)
	.venv-hdl21/bin/pip check
	touch $@

# SCHEMATICS

build/schematic/%.spice: .venv-hdl21/.done cells/write_schematic.py $(wildcard cells/*/schematic.py) \
		$(wildcard cells/*/sizing.toml)
	.venv-hdl21/bin/python cells/write_schematic.py $* $@
