SPEC ?= spec/ag2.tcl
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH = tclsh

SIZER = $(wildcard sizer/*.tcl) $(wildcard sizer/tables/*.txt)
CELLS = ag2_mim_unit ag2_switch_n ag2_switch_tg
LAYOUTS = $(CELLS:%=build/gds/%.gds)

.PHONY: all sizes layout signoff test tables clean

all: signoff

# SIZING
sizes: build/sizes/ag2.tcl

build/sizes/ag2.tcl: $(SPEC) $(SIZER)
	$(TCLSH) sizer/size.tcl $(SPEC)

# LAYOUT
layout: $(LAYOUTS)

$(LAYOUTS) &: build/sizes/ag2.tcl $(wildcard layout/*.tcl)
	$(MAGIC) layout/build.tcl < /dev/null

# SIGN-OFF
signoff: layout
	signoff run signoff/ag2.toml

# TESTS
test:
	$(TCLSH) tests/all.tcl

# CHARACTERISATION
tables:
	$(TCLSH) sizer/char/switch_ron.tcl

clean:
	rm -rf build
