# Synthesis of sm_seq to sg13g2_stdcell (run through mk/seq.mk)
yosys -import

set liberty $::env(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQ_BUILD)

read_liberty -lib $liberty

# HDR_OFF's gate and driver come in as kit cells sized for the macro's load
read_slang --blackboxed-module sm_seq_header_drive rtl/sm_seq.sv
read_verilog -overwrite rtl/sm_seq_header_drive_sg13g2.v
hierarchy -check -top sm_seq

# No FSM recoding: every output gate is built from named flops chosen so that
# only one of its inputs moves at a clock edge, and a recoded state would lose that.
synth -top sm_seq -flatten -nofsm

dfflibmap -liberty $liberty

# A flop that resets to one is stored inverted between two inverters. Folding the pairs before
# abc lets HDR_OFF's gate take the flop's output directly, where abc would put a buffer.
opt_expr
opt_clean
abc -liberty $liberty
opt_clean -purge

# Constants and port aliases
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean

# Every cell must now be a kit cell
select -assert-none t:\$*
check -assert

# Same short names in the Verilog and the JSON, and plain ones for HDR_OFF's driver
yosys rename -enumerate
yosys cd sm_seq
yosys rename header_drive.gate header_gate
yosys rename header_drive.drive header_driver
yosys rename header_drive.header_off_pre header_off_pre
yosys cd ..

tee -o $out/sm_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/sm_seq.v
write_json $out/sm_seq.json
