# LAYOUT

LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := refbuf_ota refbuf_kicker refbuf_level
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=$(LAYOUT_BUILD)/%.gds)
MACRO_GDS := $(LAYOUT_BUILD)/refbuf.gds
MACRO_LEF := $(LAYOUT_BUILD)/refbuf.lef
SEQ_GDS := build/flow/results/sky130hd/refbuf_seq/base/6_final.gds
OTA_TCL := layout/refbuf_ota.tcl layout/refbuf_bias.tcl layout/refbuf_stage1.tcl layout/refbuf_stage2.tcl

.PHONY: layout layout-ota layout-kicker layout-level layout-macro layout-png

layout: $(LAYOUT_GDS) $(MACRO_GDS)
layout-ota: $(LAYOUT_BUILD)/refbuf_ota.gds
layout-kicker: $(LAYOUT_BUILD)/refbuf_kicker.gds
layout-level: $(LAYOUT_BUILD)/refbuf_level.gds
layout-macro: $(MACRO_GDS)

# Each block is drawn in a folder of its own, so that redrawing one keeps the
# others' GDS and no stale .mag of another block is read. Magic exits 0 after
# a Tcl error in a script, so the log and the GDS are tested.
define magic_block
@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
rm -rf $(LAYOUT_BUILD)/$(1) $@
mkdir -p $(LAYOUT_BUILD)/$(1)
cd $(LAYOUT_BUILD)/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) \
    $(abspath layout/$(1).tcl) > magic.log 2>&1 || { cat magic.log; exit 1; }
@! grep -i "^error\|error while" $(LAYOUT_BUILD)/$(1)/magic.log
test -s $(LAYOUT_BUILD)/$(1)/$(1).gds
mv $(LAYOUT_BUILD)/$(1)/$(1).gds $@
endef

$(LAYOUT_BUILD)/refbuf_ota.gds: $(OTA_TCL) layout/common.tcl
	$(call magic_block,refbuf_ota)

$(LAYOUT_BUILD)/refbuf_kicker.gds: layout/refbuf_kicker.tcl layout/common.tcl
	$(call magic_block,refbuf_kicker)

$(LAYOUT_BUILD)/refbuf_level.gds: layout/refbuf_level.tcl layout/common.tcl
	$(call magic_block,refbuf_level)

# The macro reads the blocks' GDS and the routed sequencer, and writes its
# LEF abstract beside its GDS.
$(MACRO_GDS): layout/refbuf.tcl layout/common.tcl $(LAYOUT_GDS) $(SEQ_GDS)
	$(call magic_block,refbuf)
	grep "^refbuf: " $(LAYOUT_BUILD)/refbuf/magic.log
	test -s $(LAYOUT_BUILD)/refbuf/refbuf.lef
	mv $(LAYOUT_BUILD)/refbuf/refbuf.lef $(MACRO_LEF)
	$(PYTHON) layout/metals.py --gds $@ --lef $(MACRO_LEF) || { rm -f $@ $(MACRO_LEF); exit 1; }

$(MACRO_LEF): $(MACRO_GDS)
	test -s $@

$(SEQ_GDS): $(FLOW_ODB)
	test -s $@

# PICTURE FOR THE DOCUMENTS

layout-png: $(LAYOUT_GDS) $(MACRO_GDS)
	$(PYTHON) doc/layout_png.py $(MACRO_GDS) doc/img/refbuf_macro_layout.png --width 560 --names
	$(PYTHON_EXE) doc/layout_png.py $(LAYOUT_BUILD)/refbuf_ota.gds doc/img/refbuf_layout.png
	$(PYTHON_EXE) doc/layout_png.py $(LAYOUT_BUILD)/refbuf_kicker.gds doc/img/refbuf_kicker_layout.png
	$(PYTHON_EXE) doc/layout_png.py $(LAYOUT_BUILD)/refbuf_level.gds doc/img/refbuf_level_layout.png
