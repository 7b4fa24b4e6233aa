RTL_SOURCES := $(sort $(wildcard rtl/*.sv))

# vlnggen writes its library into the current folder and names it after the
# first .v argument, and it exits 0 even when Verilator fails, so the old
# library is removed first and the new one is checked for.
build/biltick_cosim.so: rtl/biltick_cosim.v $(RTL_SOURCES)
	mkdir -p build
	rm -f $@
	cd build && ngspice vlnggen -- --top-module biltick_cosim ../rtl/biltick_cosim.v $(addprefix ../,$(RTL_SOURCES))
	test -f $@
