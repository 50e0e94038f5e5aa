PYTHON ?= python3
CONFIG = signoff/pam4rx.toml

.PHONY: all setup generate test lane logic plots signoff sweep crossed latch-forced layout layout-picture flow logic-picture clean

all: build/generated/tcoil.sp build/generated/channel.sp

# pip installs into $(PYTHON), so it must be the python3 on PATH that the benches run.
setup:
	@[ "$$($(PYTHON) -c 'import sys; print(sys.prefix)')" = "$$(python3 -c 'import sys; print(sys.prefix)')" ] \
	  || { echo "PYTHON=$(PYTHON) is not the python3 on PATH" >&2; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt

# GENERATED VIEWS
# signoff compares each committed view with the one built here. The T-coil is sized for the C_L
# that the extracted front end shows at its centre taps at typical.
build/generated/tcoil.sp: model/tcoil.py model/spice.py cells/bias.sp build/extracted/frontend.spice
	mkdir -p $(@D)
	$(PYTHON) -m model.tcoil --centre-tap build/extracted/frontend.spice --output $@

# build/layout/frontend.gds comes from the layout rule. The extraction's logs go to a folder of
# their own, so that they leave the report of a signoff run of the front end alone.
build/extracted/frontend.spice: build/layout/frontend.gds cells/frontend.sp signoff/frontend.toml
	signoff extract signoff/frontend.toml frontend -j 1 --out build/signoff/frontend-extract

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

# CROSSED CORNERS
# The crossings of corners/crossed.toml, which CI does not run. A failed run does not stop the
# others, and the target fails at the end.
CROSSED = corners/crossed.toml
CROSSINGS = fast_hot_low slow_transistors_fast_passives fast_transistors_slow_passives
CMOS_END_CELLS = bias,cml2cmos,cml2cmos_clock,cml2cmos_receiver,clkbuf_cmos,deser8,div_cmos
LATCH_SAMPLES = 16

crossed: setup all
	mkdir -p build/crossed
	{ echo "commit $$(git rev-parse --short HEAD)"; echo "git status --short cells/:"; git status --short cells/; } > build/crossed/tree.txt
	@status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in frontend frontend_transient model release; do \
	    echo "$$bench at $$corner"; \
	    signoff sim $(CROSSED) $$bench --corner $$corner -j 1 --out build/crossed/$$bench-$$corner \
	      > build/crossed/$$bench-$$corner.log 2>&1 || { status=1; echo "  failed: build/crossed/$$bench-$$corner.log"; }; \
	  done; \
	  echo "latch at $$corner"; \
	  signoff sim $(CROSSED) latch --corner $$corner --samples $(LATCH_SAMPLES) -j 1 --out build/crossed/latch-$$corner \
	    > build/crossed/latch-$$corner.log 2>&1 || { status=1; echo "  failed: build/crossed/latch-$$corner.log"; }; \
	  echo "cmos_end at $$corner"; \
	  $(PYTHON) -m model.spice benches/cmos_end.sp --corner $$corner --cells $(CMOS_END_CELLS) \
	    --dir build/work/crossed/cmos_end/$$corner \
	    > build/crossed/cmos_end-$$corner.log 2>&1 || { status=1; echo "  failed: build/crossed/cmos_end-$$corner.log"; }; \
	done; \
	exit $$status

# FORCED OFFSETS
# The latch bench at typical with the slicer's offset moved by +40 mV and by -40 mV. Both runs
# are made, and the target fails at the end if either does.
FORCED_OFFSETS = 0.04 -0.04

latch-forced: setup all
	mkdir -p build/latch-forced
	@status=0; \
	for offset in $(FORCED_OFFSETS); do \
	  echo "latch at typical, forced_offset=$$offset"; \
	  signoff sim $(CONFIG) latch --corner typical --samples 2 --at forced_offset=$$offset -j 2 \
	    --out build/latch-forced/$$offset > build/latch-forced/$$offset.log 2>&1 \
	    || { status=1; echo "  failed: build/latch-forced/$$offset.log"; }; \
	done; \
	exit $$status

# LAYOUT
# The front end is drawn by a KLayout script from the kit's PCells. Its GDS is never committed.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/frontend.gds

build/layout/frontend.gds: layout/frontend.py layout/density.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/frontend.py

layout-picture: doc/frontend_layout.png

doc/frontend_layout.png: build/layout/frontend.gds layout/picture.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py

# LOGIC FLOW
# The training logic through the OpenROAD flow; everything it writes stays under build/flow.
LOGIC_GDS = build/flow/results/ihp-sg13g2/pam4rx_logic/base/6_final.gds

flow:
	flow/run

logic-picture: $(LOGIC_GDS) layout/picture.py
	GDS=$(LOGIC_GDS) PNG=doc/logic_layout.png SIZE=700 KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py

$(LOGIC_GDS):
	flow/run

clean:
	rm -rf build
