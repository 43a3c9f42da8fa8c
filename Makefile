TCLSH ?= tclsh
UNSEEN_CELLS = sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_xnor2_1 sg13g2_nor4_2 sg13g2_ebufn_2 sg13g2_buf_8 \
               sg13g2_inv_1 sg13g2_nand2_1

.PHONY: lib release test unit checks unseen written datasheet shipped power clean

lib:
	bin/pisco flows/sg13g2.tcl

release:
	bin/pisco flows/release.tcl

unit:
	$(TCLSH) tests/all.tcl

unseen:
	@status=0; for cell in $(UNSEEN_CELLS); do bin/pisco flows/unseen.tcl $$cell || status=1; done; exit $$status

written:
	bin/pisco flows/written.tcl

datasheet:
	bin/pisco flows/datasheet.tcl

shipped:
	bin/pisco flows/shipped.tcl

power:
	bin/pisco flows/power.tcl

# The suites run beside the flows that check make lib, because the suites keep their runs in a
# build folder of their own and much of their time is Tcl on one core. The flows share the
# build folder and its lock, so they run one after another.
test: lib
	$(MAKE) -j2 unit checks

checks:
	$(MAKE) unseen
	$(MAKE) written
	$(MAKE) datasheet
	$(MAKE) shipped
	$(MAKE) power

clean:
	rm -rf build
