# mode_logic to sky130_fd_sc_hd gates, run as yosys -c from the repository root

set liberty $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/mode_logic.sv --top mode_logic

yosys synth -flatten -top mode_logic

# Every enable drives about 20 fF of transmission-gate gates and wiring, so we keep
# ABC off the zero and unit sizes and off the low-power isolation cells, which it
# would otherwise pick for area.
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *_0 -dont_use *_1
yosys opt_clean -purge

# no generic cells left
yosys check -assert
yosys select -assert-none {t:$*}

yosys tee -o build/logic/synth.stat stat -liberty $liberty
yosys write_verilog -noattr build/logic/mode_logic.synth.v
