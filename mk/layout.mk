# ----------------------------------------------------------------------------
# layout.mk    Magic layout scripts to GDS
# ----------------------------------------------------------------------------

BUILD      ?= build
LAYOUT_DIR ?= $(BUILD)/layout
GDS_DIR    ?= $(BUILD)/gds
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_SCRIPTS := $(wildcard layout/diaxtal_*.tcl)
LAYOUT_GDS     := $(patsubst layout/%.tcl,$(GDS_DIR)/%.gds,$(LAYOUT_SCRIPTS))

.PHONY: layout

layout: $(LAYOUT_GDS)

# Each script runs in an empty folder of its own, because Magic reloads any
# stale .mag it finds there and then writes an empty GDS. The script writes
# CELL.gds in its working folder.
$(GDS_DIR)/%.gds: layout/%.tcl
	rm -rf $(LAYOUT_DIR)/$*
	mkdir -p $(LAYOUT_DIR)/$* $(GDS_DIR)
	cd $(LAYOUT_DIR)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/$< < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s $(LAYOUT_DIR)/$*/$*.gds || { cat $(LAYOUT_DIR)/$*/magic.log; exit 1; }
	cp $(LAYOUT_DIR)/$*/$*.gds $@
