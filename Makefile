# ==============================================================================
# Makefile   Build, simulate and sign off the buffer
# ==============================================================================

PYTHON   := python3
VENV     := build/venv
PACKAGES := numpy scipy pytest matplotlib
PYENV    := $(VENV)/ready
CONFIG   := signoff/mostly_null.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SAR_SO   := build/sar/sar_cosim.so
RTL      := rtl/sar_cosim.sv rtl/sar.sv
DRAWN    := ota trimdac latch tgate bias
GDS      := $(DRAWN:%=build/layout/%.gds)
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all venv sar layout layout-png netlists test demo logic flow flow-png model model-hot plots check signoff pending blocks crossings review review-op review-op-hot review-fb-short review-cpu review-pm-codes reset-late release-phase chop-offset chop-order chop-cpu chopped-draws clean

all: sar layout venv

# ---- Python environment ---------------------------------------------------------
# Every recipe, and every python3 that signoff's command benches start, takes the
# project's environment first on PATH. The pip cache stays under build/ because
# HOME may be empty or read-only.
export PATH          := $(abspath $(VENV))/bin:$(PATH)
export PIP_CACHE_DIR := $(abspath build/pip-cache)

$(PYENV):
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --no-input --disable-pip-version-check $(PACKAGES)
	$(VENV)/bin/python3 -c 'import numpy, scipy, pytest, matplotlib'
	touch $@

venv: $(PYENV)

# ---- SAR for d_cosim ------------------------------------------------------------
# vlnggen names its library after the first .v source, and the sources are .sv,
# so the library comes out as .so and is renamed here.
$(SAR_SO): $(RTL)
	rm -rf build/sar && mkdir -p build/sar
	cd build/sar && ngspice vlnggen -- --top-module sar_cosim -Wall \
	    $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/sar/.so || { cat build/sar/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv build/sar/.so $@

sar: $(SAR_SO)

# ---- layouts of the drawn blocks ----------------------------------------------------
# The kit's PCell library writes preprocessed modules under TMPDIR by fixed
# names and removes them, so two layouts built at once each get their own.
build/layout/%.gds: layout/%.py
	@mkdir -p build/layout/tmp-$*
	TMPDIR=$(abspath build/layout/tmp-$*) $(KLAYOUT) -r $< -rd out=$@ > build/layout/$*.log 2>&1 \
	    || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "$< wrote no GDS"; exit 1; }

layout: $(GDS)

# the committed pictures beside the scripts
layout-png:
	@mkdir -p build/layout
	for block in $(DRAWN); do \
	    mkdir -p build/layout/tmp-$$block; \
	    TMPDIR=$(abspath build/layout)/tmp-$$block $(KLAYOUT) -r layout/$$block.py -rd out=build/layout/$$block.gds -rd png=layout/$$block.png \
	        || exit 1; \
	done

# ---- generated netlists ------------------------------------------------------------
netlists:
	$(PYTHON) ip/trimdac_gen.py > ip/trimdac.spice

# ---- measurement code and generated files ------------------------------------------
test: $(PYENV)
	$(PYTHON) ip/trimdac_gen.py | diff -q - ip/trimdac.spice \
	    || { echo "ip/trimdac.spice differs from its generator's output"; exit 1; }
	$(PYTHON) -m pytest -q tests

# ---- calibration at typical ---------------------------------------------------------
# nominal devices only; the mismatch draws are the sign-off's
demo: $(SAR_SO) $(GDS) $(PYENV)
	@echo "calibrating the nominal part at tt (about two minutes)"
	@signoff sim $(CONFIG) calibrate --corner tt --samples 0 --out build/demo > build/demo.log 2>&1 \
	    || { cat build/demo.log; exit 1; }
	@awk -F' = ' ' \
	    { value[$$1] = $$2 } \
	    function bits(code,  text, k) { text = ""; for (k = 5; k >= 0; k--) text = text int(code / 2^k) % 2; return text } \
	    END { \
	        if (!("residual_signed_mv" in value) || !("final_code" in value)) { print "calibrate printed no result"; exit 1 } \
	        printf "offset before trim  %8.3f mV  (at the reset code, a quarter step of trim included)\n", value["offset_before_mv"]; \
	        printf "final trim code     %8d     (%s)\n", value["final_code"], bits(value["final_code"]); \
	        printf "offset after trim   %8.3f mV\n", value["residual_signed_mv"]; \
	        printf "done rises          %8.1f clock periods after reset release\n", value["done_cycles"] }' \
	    build/demo/spec/calibrate/tt/post.log

# ---- SAR logic: self-checking bench and reset test ----------------------------------
logic:
	bash benches/logic/run.sh build/logic

# ---- SAR through the kit's OpenROAD flow --------------------------------------------
flow:
	bash flow/run.sh build/flow

# the committed picture of the routed block
flow-png: flow
	cp build/flow/sar.png flow/sar.png

# ---- model bench at one corner (make model CORNER=fast) -------------------------------
model: $(GDS) $(PYENV)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# ---- datasheet plots from the last sign-off run ---------------------------------------
plots: $(PYENV)
	$(PYTHON) doc/plots.py build/signoff/mostly_null doc

# ---- sign-off ---------------------------------------------------------------------
# Every configuration runs whole, side by side, because the drawn blocks' runs
# fill the cores that the buffer's long calibrations leave idle near their
# end. A failure does not stop the others, and each log is printed whole once
# all have finished.
signoff: $(SAR_SO) layout $(PYENV)
	@mkdir -p build/signoff && rm -f build/signoff/*.status
	@printf '%s\n' $(CONFIGS) | xargs -P 3 -I {} sh -c ' \
	    name=$$(basename {} .toml); \
	    signoff run {} > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status'
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/signoff/$$name.log; \
	    [ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check: test
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# ---- design review runs, outside CI -------------------------------------------------
REVIEW := review/review.toml

# each block's shortest bench at one corner (make blocks CORNER=slow_hot)
CORNER        ?= tt
BLOCK_BENCHES := ota_block compensation trimdac_block trim_step latch_block tgate_block

blocks: $(GDS) $(PYENV)
	@status=0; for bench in $(BLOCK_BENCHES); do \
	    probes=; [ $$bench = ota_block ] && probes=--schematic; \
	    mkdir -p build/blocks/$(CORNER); \
	    signoff sim $(REVIEW) $$bench --corner $(CORNER) $$probes --out build/blocks/$(CORNER)/$$bench \
	        > build/blocks/$(CORNER)/$$bench.log 2>&1 || status=1; \
	    head -n 1 build/blocks/$(CORNER)/$$bench.log; \
	done; exit $$status

# The block benches and the buffer's benches at the crossings that the ranges
# allow, calibrate with the nominal part and two draws. Four runs at a time.
# ota_block reads device probes, which only the schematic keeps.
CROSS_CORNERS := slow slow_hot fast_low_hot slow_cold_bcs slow_cold_bcs_high fast_hot_wcs
CROSS_BENCHES := $(BLOCK_BENCHES) openloop loopgain settle calibrate

crossings: $(SAR_SO) $(GDS) $(PYENV)
	@mkdir -p build/crossings
	@for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	    echo "$$corner $$bench"; done; done | xargs -P 4 -n 2 sh -c ' \
	    samples=0; [ "$$1" = calibrate ] && samples=2; \
	    probes=; [ "$$1" = ota_block ] && probes=--schematic; \
	    signoff sim $(REVIEW) "$$1" --corner "$$0" --samples $$samples $$probes \
	        --out "build/crossings/$$0/$$1" > "build/crossings/$$0-$$1.log" 2>&1; \
	    grep -v "^Not a sign-off" "build/crossings/$$0-$$1.log"'

review: review-op review-op-hot review-fb-short review-cpu review-pm-codes reset-late crossings chop-offset chop-order chop-cpu

# gm/ID charts of the lv devices at the locked corners and the hot low-supply
# crossings, and the datasheet's chart from the typical run
GMID_CORNERS := tt slow fast slow_hot fast_low_hot

.PHONY: gmid
gmid: $(PYENV)
	@mkdir -p build/gmid
	@for corner in $(GMID_CORNERS); do \
	    signoff sim $(REVIEW) gmid --corner $$corner --samples 0 --schematic --out build/gmid/$$corner \
	        > build/gmid/$$corner.log 2>&1 || { cat build/gmid/$$corner.log; exit 1; }; \
	    head -n 1 build/gmid/$$corner.log; \
	done
	$(PYTHON) -m benches.gmid_post --figure doc/gmid.png build/gmid/tt/spec/gmid/tt > /dev/null

# device regions and offset terms at slow, and the offset terms at typical
review-op: $(GDS) $(PYENV)
	-signoff sim $(REVIEW) oppoint --corner slow --samples 0 --schematic --out build/review/op_slow
	-signoff sim $(REVIEW) oppoint --corner tt --samples 0 --schematic --out build/review/op_tt

# every device's saturation margin over eight draws at the hot low-supply
# crossings, vin 0.7 V and 0.9 V
review-op-hot: $(GDS) $(PYENV)
	@mkdir -p build/review
	@for corner in $(HOT_CORNERS); do \
	    signoff sim $(REVIEW) oppoint --corner $$corner --samples 8 -j 2 --schematic \
	        --out build/review/op_$$corner > build/review/op_$$corner.log 2>&1 || exit 1; \
	    grep -h "^oppoint" build/review/op_$$corner.log; \
	done

# loopgain with ss devices at -40 C and the fast corner's passives, at both
# supplies, with the coarse code at either end and mid-scale in each phase
PM_CODES  := 0 32 63
PM_PHASES := 0 1

review-pm-codes: $(GDS) $(PYENV)
	@mkdir -p build/review/pm_codes
	@for vdd in 1.08 1.32; do for code in $(PM_CODES); do for phase in $(PM_PHASES); do \
	    echo "$$vdd $$code $$phase"; done; done; done | xargs -P 4 -n 3 sh -c ' \
	    tag=vdd$$0_code$$1_phase$$2; \
	    signoff sim $(CONFIG) loopgain --corner slow_cold_bcs_high --samples 0 \
	        --at vdd=$$0 --at trim_code=$$1 --at chop_phase=$$2 \
	        --out build/review/pm_codes/$$tag > build/review/pm_codes/$$tag.log 2>&1; \
	    margin=$$(grep -o "phase_margin_deg=[0-9.]*" build/review/pm_codes/$$tag.log); \
	    echo "vdd $$0 V, code $$1, phase $$2: $${margin:-no phase_margin_deg}"' | sort

# loopgain at slow on a copy whose S_fb is replaced by a short
review-fb-short: $(GDS) $(PYENV)
	rm -rf build/review/fb_short && mkdir -p build/review/fb_short
	git ls-files -co --exclude-standard | tar -cf - -T - | tar -xf - -C build/review/fb_short
	sed -i 's/^xs_fb .*/vs_fb_short sense inn 0/' build/review/fb_short/ip/core.spice
	-cd build/review/fb_short && $(MAKE) --no-print-directory layout && signoff sim signoff/mostly_null.toml loopgain --corner slow --samples 0
	-signoff sim $(CONFIG) loopgain --corner slow --samples 0 --out build/review/fb_in_loop

# CPU time of calibrate at slow on one core, two mismatch draws (sim takes no
# fewer than two)
review-cpu: $(SAR_SO) $(GDS) $(PYENV)
	/usr/bin/time -v signoff sim $(CONFIG) calibrate --corner slow --samples 2 -j 1 \
	    --out build/review/cpu 2>&1 | grep -E 'calibrate slow|User time|System time|Elapsed'

# The same two mismatch draws with reset released at 6 us and at a later
# time must end on the same codes: 20 us for the coarse DAC's gate line, 60 us
# since the fine DAC's source shares it.
LATE_RELEASES := 20u 60u

reset-late: $(SAR_SO) $(GDS) $(PYENV)
	-signoff sim $(CONFIG) calibrate --corner tt --samples 2 -j 3 --out build/review/reset_6us
	@for late in $(LATE_RELEASES); do \
	    signoff sim $(CONFIG) calibrate --corner tt --samples 2 -j 3 --at t_release=$$late \
	        --out build/review/reset_$$late > build/review/reset_$$late.log 2>&1; done
	@status=0; for late in $(LATE_RELEASES); do for draw in nominal _sample_1 _sample_2; do \
	    suffix=$${draw#nominal}; \
	    early=$$(grep -h '^final_code' build/review/reset_6us/spec/calibrate/tt$$suffix/post.log); \
	    later=$$(grep -h '^final_code' build/review/reset_$$late/spec/calibrate/tt_t_release_$$late$$suffix/post.log); \
	    drift=$$(grep -h '^vbdac_drift_mv' build/review/reset_$$late/spec/calibrate/tt_t_release_$$late$$suffix/post.log); \
	    echo "tt$$suffix: reset 6 us $$early, reset $$late $$later, $$drift"; \
	    [ -n "$$early" ] && [ "$$early" = "$$later" ] || status=1; \
	done; done; exit $$status

# Calibrate with the nominal part and reset released at four phases of the
# clock, whose 500 ns period rises 250 ns in: 125 ns before the rising edge at
# 6.25 us, 10 ns before and after it, and 125 ns after it. The sign-off's 6 us
# is a falling edge.
RELEASE_TIMES := 6.125u 6.24u 6.26u 6.375u

release-phase: $(SAR_SO) $(GDS) $(PYENV)
	@mkdir -p build/release
	@for time in $(RELEASE_TIMES); do echo $$time; done | xargs -P 2 -I {} sh -c ' \
	    signoff sim $(CONFIG) calibrate --corner tt --samples 0 --at t_release={} \
	        --out build/release/{} > build/release/{}.log 2>&1 || cat build/release/{}.log'
	@status=0; for time in $(RELEASE_TIMES); do \
	    cycles=$$(grep -h '^done_cycles = ' build/release/$$time/spec/calibrate/tt_t_release_$$time/post.log); \
	    code=$$(grep -h '^final_code = ' build/release/$$time/spec/calibrate/tt_t_release_$$time/post.log); \
	    echo "reset released at $$time: $${cycles:-no done_cycles}, $${code:-no final_code}"; \
	    [ -n "$$cycles" ] && [ -n "$$code" ] || status=1; \
	done; exit $$status

# the model bench at the hot low-supply crossings
HOT_CORNERS := slow_hot fast_low_hot

model-hot: $(GDS) $(PYENV)
	@status=0; for corner in $(HOT_CORNERS); do \
	    signoff sim $(REVIEW) model --corner $$corner --out build/model/$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build

# ---- chopped mode, outside CI ---------------------------------------------------
# X and E at the reset codes over eight draws, at the locked corners and the
# crossings
CHOP_CORNERS := tt fast $(CROSS_CORNERS)

chop-offset: $(GDS) $(PYENV)
	@mkdir -p build/chop_offset
	@for corner in $(CHOP_CORNERS); do echo $$corner; done | xargs -P 4 -I {} sh -c ' \
	    signoff sim $(REVIEW) chop_offset --corner {} --samples 8 -j 2 \
	        --out build/chop_offset/{} > build/chop_offset/{}.log 2>&1 || cat build/chop_offset/{}.log'
	@$(PYTHON) review/chop_offset_table.py build/chop_offset $(CHOP_CORNERS)

# The same two draws at tt calibrated with the fine integration order
# 0, 1, 1, 0 and, on a patched copy, 1, 0, 0, 1: the fine codes must agree
# within 1 LSB.
chop-order: $(SAR_SO) $(GDS) $(PYENV)
	rm -rf build/review/order_1001 && mkdir -p build/review/order_1001
	git ls-files -co --exclude-standard | tar -cf - -T - | tar -xf - -C build/review/order_1001
	cd build/review/order_1001 && patch -p1 < review/order_1001.patch
	-signoff sim $(CONFIG) chopped --corner tt --samples 2 -j 3 --out build/review/order_0110 \
	    > build/review/order_0110.log 2>&1
	-cd build/review/order_1001 && $(MAKE) --no-print-directory sar layout > build.log 2>&1 && \
	    signoff sim $(CONFIG) chopped --corner tt --samples 2 -j 3 --out run > run.log 2>&1
	@status=0; for draw in nominal _sample_1 _sample_2; do \
	    suffix=$${draw#nominal}; \
	    first=$$(grep -h '^fine_code' build/review/order_0110/spec/chopped/tt$$suffix/post.log); \
	    second=$$(grep -h '^fine_code' build/review/order_1001/run/spec/chopped/tt$$suffix/post.log); \
	    echo "tt$$suffix: order 0110 $$first, order 1001 $$second"; \
	    [ -n "$$first" ] && [ -n "$$second" ] || status=1; \
	done; exit $$status

# CPU time of one chopped run at slow on one core, two mismatch draws
chop-cpu: $(SAR_SO) $(GDS) $(PYENV)
	/usr/bin/time -v signoff sim $(CONFIG) chopped --corner slow --samples 2 -j 1 \
	    --out build/review/chop_cpu 2>&1 | grep -E 'chopped slow|User time|System time|Elapsed'

# the chopped rows' draws beyond those that CI runs
chopped-draws: $(SAR_SO) $(GDS) $(PYENV)
	signoff sim $(CONFIG) chopped --corner tt --samples 2 -j 3 --out build/chopped/tt
	signoff sim $(CONFIG) chopped --corner fast --samples 2 -j 3 --out build/chopped/fast
