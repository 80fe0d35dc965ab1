SPEC ?= spec/ag2.tcl
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH = tclsh

SIZER = $(wildcard sizer/*.tcl) $(wildcard sizer/tables/*.txt) layout/ag2_geometry.tcl spec/ag2_parasitics.tcl
SWITCHES = ag2_switch_n ag2_switch_n_reset ag2_switch_tg ag2_switch_tg_input ag2_switch_tg_reference \
	ag2_switch_tg_bottom_reset ag2_switch_tg_error ag2_switch_tg_vx1
CELLS = ag2_mim_unit $(SWITCHES) ag2_cap_array ag2_opamp ag2_stage
LAYOUTS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = build/extract/ag2_stage.spice

.PHONY: all sizes layout signoff test check-layout tables parasitics crossings clean

all: signoff

# SIZING
sizes: build/sizes/ag2.tcl

build/sizes/ag2.tcl: $(SPEC) $(SIZER)
	$(TCLSH) sizer/size.tcl $(SPEC)

# LAYOUT
layout: $(LAYOUTS) $(EXTRACTED)

$(LAYOUTS) &: build/sizes/ag2.tcl $(wildcard layout/*.tcl)
	$(MAGIC) layout/build.tcl < /dev/null

# The stage is simulated on its own extraction, with each transistor's
# fingers gathered into one device. The opamp's own extraction gives the
# sizer its wiring.
$(EXTRACTED): $(LAYOUTS) layout/extract.tcl layout/fingers.tcl
	$(MAGIC) layout/extract.tcl < /dev/null
	$(TCLSH) layout/fingers.tcl build/extract/ag2_stage.magic.spice $@

# DRAWN PARASITICS
# Written from the extraction and the stage plan and committed; the sizer
# reads them next time.
parasitics: $(EXTRACTED)
	$(TCLSH) sizer/parasitics.tcl $(EXTRACTED) build/extract/ag2_opamp.magic.spice build/extract/ag2_stage_plan.tcl spec/ag2_parasitics.tcl \
		"layout of commit $$(git describe --always --dirty)"

# SIGN-OFF
signoff: layout
	signoff run signoff/ag2.toml

# TESTS
test: layout
	$(TCLSH) tests/all.tcl
	$(MAKE) check-layout

check-layout: build/gds/ag2_cap_array.gds
	$(PYTHON_EXE) checks/layout_check.py build/gds/ag2_cap_array.gds build/sizes/ag2.tcl

# CROSSINGS
# The specification's ranges crossed, outside CI; writes doc/crossings.rst.
crossings: layout
	$(TCLSH) benches/crossings.tcl

# CHARACTERISATION
tables:
	$(TCLSH) sizer/char/switch_ron.tcl
	$(TCLSH) sizer/char/gmid.tcl
	$(TCLSH) sizer/char/gamma.tcl

clean:
	rm -rf build
