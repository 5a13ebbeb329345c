# petal-clamp layout

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUT_GDS   := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout-build

layout-build: $(LAYOUT_GDS)

# run each cell's script in build/layout, where it writes its GDS
# The old GDS goes first, because Magic exits 0 on a script that fails, which would leave it.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "layout: drawing $*"
	@cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 \
		|| { cat $*.log; echo "layout: magic failed on $*"; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout: $* wrote no GDS"; exit 1; }
