# Synthesis of sm_seq to sg13g2_stdcell (run through mk/seq.mk)
yosys -import

set liberty $::env(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQ_BUILD)

read_liberty -lib $liberty
read_slang rtl/sm_seq.sv
hierarchy -check -top sm_seq

# No FSM recoding: every output gate is built from named flops chosen so that
# only one of its inputs moves at a clock edge, and a recoded state would lose that.
synth -top sm_seq -flatten -nofsm

dfflibmap -liberty $liberty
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

# Same short names in the Verilog and the JSON
yosys rename -enumerate

tee -o $out/sm_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/sm_seq.v
write_json $out/sm_seq.json
