MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout_png

layout: build/layout/vi_core.gds build/layout/ring_channel.gds

# magic exits 0 when a sourced script fails, and the kit's via procedures only
# print their complaints, so the script runs under catch and the log is searched
build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	echo 'if {[catch {source layout/$*.tcl} message]} {puts stderr "$*.tcl: $$message"; exit 1}' \
		| $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) > build/layout/$*.log 2>&1 \
		|| { tail -n 5 build/layout/$*.log; rm -f $@; exit 1; }
	! grep -E 'must be at least|^Error' build/layout/$*.log || { rm -f $@; exit 1; }
	test -s $@

layout_png: build/layout/vi_core.gds build/layout/ring_channel.gds
	$(PYTHON_EXE) layout/plot.py build/layout/vi_core.gds doc/vi_core_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/ring_channel.gds doc/ring_channel_layout.png
