# LAYOUT

LAYOUT_BUILD := build/layout
LAYOUT_TCL := $(wildcard layout/*.tcl)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/refbuf_ota.gds

# Magic exits 0 after a Tcl error in a script, so the GDS is tested for.
$(LAYOUT_BUILD)/refbuf_ota.gds: $(LAYOUT_TCL)
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf $(LAYOUT_BUILD)
	mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/refbuf_ota.tcl) > magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep -i "^error\|error while" $(LAYOUT_BUILD)/magic.log && exit 1 || true
	test -s $@

# PICTURE FOR THE DOCUMENTS

layout-png: $(LAYOUT_BUILD)/refbuf_ota.gds
	$(PYTHON_EXE) doc/layout_png.py $< doc/img/refbuf_layout.png
