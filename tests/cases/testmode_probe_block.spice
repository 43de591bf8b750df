*==============================================================================
* testmode_probe_block.spice Small test_block with two comparators
*==============================================================================
* A test_block in the hand-written form of cells/test_block.spice, shortened: the window taps,
* the two comparators (XCHI on a continuation line) and a level shifter after it, whose own
* instance names must be left alone. Input of tests/test_testmode_margins.py.
.subckt test_block vcc vcc_pa vb iwin strobe tm vddio dvdd win_hi win_lo gnd
XRS   vcc vcc_pa gnd rsil w=4u l=27.3u
XRW6  tw5 tap_lo gnd rsil w=4u l=27.3u
XCLO tap_lo vcc_pa pb tmb_h strobe tm win_lo vddio dvdd gnd test_block_cmp
XCHI iwin   vcc_pa pb tmb_h strobe tm
+ win_hi vddio dvdd gnd test_block_cmp
XLS0 on0 gr0 onh0 offh0 vddio gnd test_block_ls
.ends test_block
.subckt test_block_ls in inb out outb vddio gnd
XCLO outb in gnd gnd sg13_hv_nmos w=4u l=0.45u
.ends test_block_ls
