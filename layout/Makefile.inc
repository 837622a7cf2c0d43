# cap_array layout: drawn by Magic, extracted with parallel devices merged, and a picture for the docs

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout layout-extract layout-png check-array

layout: build/layout/cap_array.gds build/netlists/cap_array_drawn.spice build/extracted/cap_array_merged.spice build/steps/steps.sp

# the step deck, a bench of signoff/cap_array.toml
build/steps/steps.sp: benches/steps/steps.py
	@mkdir -p $(dir $@)
	$(PYTHON) $< $@

build/layout/cap_array.gds: layout/cap_array.tcl
	@mkdir -p $(dir $@)
	$(MAGIC) $< </dev/null
	@test -s $@

# The drawn wiring replaces the schematic's two wire-estimate capacitors, so the layout is
# compared with a netlist that drops them; the whole circuit keeps them until it simulates the layout.
build/netlists/cap_array_drawn.spice: build/netlists/cap_array.spice
	@test $$(grep -c '^CWIRE_' $<) -eq 2
	grep -v '^CWIRE_' $< > $@

# Parallel devices merged keep whole-circuit runs fast. A merged device gets mult as well as m,
# so that mismatch draws the sigma of all its units rather than one unit's. Magic leaves the
# MIM units apart and writes one finger's junctions for a merged transistor, so merge_caps.py
# joins the units and takes the junctions from the flat extraction.
layout-extract: build/extracted/cap_array_merged.spice

build/extracted/cap_array_merged.spice: build/layout/cap_array.gds layout/extract.tcl layout/merge_caps.py
	$(MAGIC) layout/extract.tcl </dev/null
	sed -i 's/ M=\([0-9][0-9]*\)$$/ mult=\1 m=\1/' $@
	$(PYTHON) layout/merge_caps.py $@ build/extracted/cap_array_flat.spice
	@test $$(grep -c '^X.*fet_01v8' $@) -eq 44 || { rm -f $@; exit 1; }

# picture of the layout for the documents
KLAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-png: doc/cap_array_layout.png

doc/cap_array_layout.png: build/layout/cap_array.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd lyp=$(KLAYOUT_LYP)
	@test $$(stat -c %s $@) -lt 300000

# common centroid, dummy ring and unit counts, read from the GDS
check-array: build/layout/cap_array.gds build/netlists/cap_array_drawn.spice
	$(PYTHON) layout/array_check.py $^
