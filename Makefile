PYTHON ?= python3
CONFIG = signoff/pam4rx.toml

.PHONY: all setup generate test lane logic plots signoff sweep clean

all: build/generated/tcoil.sp build/generated/channel.sp

# pip installs into $(PYTHON), so it must be the python3 on PATH that the benches run.
setup:
	@[ "$$($(PYTHON) -c 'import sys; print(sys.prefix)')" = "$$(python3 -c 'import sys; print(sys.prefix)')" ] \
	  || { echo "PYTHON=$(PYTHON) is not the python3 on PATH" >&2; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt

# GENERATED VIEWS
# signoff compares each committed view with the one built here.
build/generated/tcoil.sp: model/tcoil.py
	mkdir -p $(@D)
	$(PYTHON) -m model.tcoil --output $@

build/generated/channel.sp: model/channel.py
	mkdir -p $(@D)
	$(PYTHON) -m model.channel --write $@

generate: all
	cp build/generated/tcoil.sp cells/tcoil.sp
	cp build/generated/channel.sp benches/channel.sp

test: setup all
	$(PYTHON) -m pytest -q tests

logic: setup
	$(PYTHON) -m model.logic_bench

lane: setup all
	signoff sim $(CONFIG) lane --corner typical
	$(PYTHON) -m model.plots build/signoff/pam4rx.sim.lane/spec/lane/typical doc

signoff: setup all
	signoff run $(CONFIG)

# Every corner of the lane, longer than CI allows in one go; results go to build/sweep.
sweep: setup all
	for corner in typical slow fast cold; do \
	  signoff sim $(CONFIG) lane --corner $$corner | tee build/sweep-$$corner.log; \
	done

clean:
	rm -rf build
