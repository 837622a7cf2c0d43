# controller builds and tests

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
LOGIC_RTL := logic/simtherm_ctrl.sv

.PHONY: logic test-logic cosim-logic

logic: build/logic/simtherm_cosim.vvp

build/logic/simtherm_cosim.vvp: logic/simtherm_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s simtherm_cosim -o $@ $^

build/logic/ctrl_smoke.vvp: tests/ctrl_smoke.sv $(LOGIC_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ctrl_smoke -o $@ $^

test-logic: build/logic/ctrl_smoke.vvp
	$(VVP) -n $<

# ngspice lowers the case of a path in sim_args, so the deck runs in
# build/logic and names the image relative to it.
cosim-logic: build/logic/simtherm_cosim.vvp
	sed -e 's|"\$$ROOT/build/logic/|"./|' -e 's|\$$ROOT|$(CURDIR)|g' tests/cases/ctrl_cosim.sp > build/logic/ctrl_cosim.sp
	cd build/logic && $(NGSPICE) -b ctrl_cosim.sp > ctrl_cosim.log 2>&1; status=$$?; \
	  grep -E '^(valid_time_us|code|unity|error) = |^Total analysis time' ctrl_cosim.log; exit $$status
