# ==============================================================================
# Makefile   Build, simulate and sign off the buffer
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/mostly_null.toml
SAR_SO  := build/sar/sar_cosim.so
RTL     := rtl/sar_cosim.sv rtl/sar.sv

.PHONY: all sar netlists test demo check signoff pending review review-op review-fb-short review-cpu reset-late clean

all: sar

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

# ---- generated netlists ------------------------------------------------------------
netlists:
	$(PYTHON) ip/trimdac_gen.py > ip/trimdac.spice

# ---- measurement code and generated files ------------------------------------------
test:
	$(PYTHON) ip/trimdac_gen.py | diff -q - ip/trimdac.spice \
	    || { echo "ip/trimdac.spice differs from its generator's output"; exit 1; }
	$(PYTHON) -m pytest -q tests

# ---- calibration at typical ---------------------------------------------------------
demo: $(SAR_SO)
	signoff sim $(CONFIG) calibrate --corner tt

# ---- sign-off ---------------------------------------------------------------------
signoff: $(SAR_SO)
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check: test
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# ---- design review runs, outside CI -------------------------------------------------
REVIEW := review/review.toml

review: review-op review-fb-short review-cpu reset-late

# device regions and offset terms at slow, and the offset terms at typical
review-op:
	-signoff sim $(REVIEW) oppoint --corner slow --samples 0 --schematic --out build/review/op_slow
	-signoff sim $(REVIEW) oppoint --corner tt --samples 0 --schematic --out build/review/op_tt

# loopgain at slow on a copy whose S_fb is replaced by a short
review-fb-short:
	rm -rf build/review/fb_short && mkdir -p build/review/fb_short
	git ls-files -co --exclude-standard | tar -cf - -T - | tar -xf - -C build/review/fb_short
	sed -i 's/^xs_fb .*/vs_fb_short sense inn 0/' build/review/fb_short/ip/core.spice
	-cd build/review/fb_short && signoff sim signoff/mostly_null.toml loopgain --corner slow --samples 0
	-signoff sim $(CONFIG) loopgain --corner slow --samples 0 --out build/review/fb_in_loop

# CPU time of calibrate at slow on one core, two mismatch draws (sim takes no
# fewer than two)
review-cpu: $(SAR_SO)
	/usr/bin/time -v signoff sim $(CONFIG) calibrate --corner slow --samples 2 -j 1 \
	    --out build/review/cpu 2>&1 | grep -E 'calibrate slow|User time|System time|Elapsed'

# The same two mismatch draws with reset released at 6 us and at 20 us must
# end on the same codes.
reset-late: $(SAR_SO)
	-signoff sim $(CONFIG) calibrate --corner tt --samples 2 --out build/review/reset_6us
	-signoff sim $(CONFIG) calibrate --corner tt --samples 2 --at t_release=20u --out build/review/reset_20us
	@status=0; for draw in nominal _sample_1 _sample_2; do \
	    suffix=$${draw#nominal}; \
	    early=$$(grep -h '^final_code' build/review/reset_6us/spec/calibrate/tt$$suffix/post.log); \
	    late=$$(grep -h '^final_code' build/review/reset_20us/spec/calibrate/tt_t_release_20u$$suffix/post.log); \
	    echo "tt$$suffix: reset 6 us $$early, reset 20 us $$late"; \
	    [ -n "$$early" ] && [ "$$early" = "$$late" ] || status=1; \
	done; exit $$status

clean:
	rm -rf build
