# Leybal architecture, as built

This is the project's record of the architecture as the circuits now stand. The plan it follows is
"Leybal architecture" (the steering plan); where the circuits differ from its section "Blocks and
ports", the change and its reason are below. Figures come from the benches named in the README.

## Blocks and ports (one block a file, under cells/)

| block | ports (order) | content |
|---|---|---|
| coil | a b (param l) | L, R_dc 0.1 ohm/nH in series, R_p = 10 x omega x L in parallel: Q about 10 at 2.45 GHz; outside the drawn core |
| pa_array | col drv b0..b7 g0..g7 gnd | eight cells, each npn13G2 Nx 8; R_E rsil 35 ohm with C_E two 6.5 pF cap_cmim; R_B rppd 1 kohm from bk; RF feed C_F cap_cmim 1.95 pF then R_G rppd 69 ohm to the base; shunt feedback R_FB rppd 500 ohm with C_FB 4.3 pF from col to drv; wire loads on col and drv |
| predriver | in out ipd vcc en gnd | CE npn13G2 Nx 8 with an unbypassed 6.8 ohm emitter resistor, shunt feedback R_F 95 ohm through C_FB, bias mirrored from ipd (diode Nx 1), R_PD 35 ohm from out to vcc across the load coil; en low turns the mirror off |
| bias_ota | inp inn out pbias vddio dis gnd | two-stage Miller OTA, sg13_hv, PMOS input pair, 300 uA output source; pbias from the reference; dis (3.3 V, high = off) clamps the Miller node |
| replica_bias | vb vbr ipd iwin vcc vddio dvdd en gnd | PTAT reference with start-up, V_REF = I_REF x R_REF (rsil); replica of four Nx 1 units (R_E x 8, R_B x 8); bias_ota drives vb (C_VB 18 pF); vb clamp; enable = en AND vcc-good, shifted to 3.3 V; ipd (100 uA) for the pre-driver, iwin (a fifth replica unit, 0.4 mA) for the window |
| test_block | vcc vcc_pa vb b0..b7 en0..en7 tm iwin strobe vddio dvdd win_hi win_lo gnd | R_S rsil 50 ohm with its bypass (hv NMOS, gate at vddio in mission); per-cell switches vb -> bk and bk -> gnd, every bk on vb while tm = 0; window taps from iwin; two comparators with hysteresis latched on strobe, outputs on dvdd |
| leybal | rfin rfout vcc vddio dvdd en tm strobe en0..en7 win_hi win_lo gnd | the blocks above; C_IN; L_PD (coil 2 nH) from drv to vcc; choke L_C (coil 5 nH) from vcc_pa; low-pass match L_S (coil 1.2 nH), C_SH 0.6 pF, DC block C_OUT 8 pF; R_BL 1 kohm at rfout; decoupling; two kit inverters on every logic pin |
| seq | clk rst_n start win_hi win_lo tm strobe en[7:0] sdo done | test sequencer (rtl/seq.sv), co-simulated in ngspice through d_cosim with Icarus |

## Changes from the plan, with their reasons

- **replica_bias has a port vbr**, the replica units' base feed, which the top joins to vb. The
  loop bench breaks the loop there to measure the loop gain by two injections; with vb and the
  replica's bases on one node inside the block, no bench could open the loop without a switch or
  parameter in the product.
- **test_block has a port dvdd**: its comparators' outputs are shifted to the 1.2 V logic rail
  inside the block.
- **bias_ota's enable is a 3.3 V disable (dis) and it takes its bias (pbias) from the reference**:
  it lives inside replica_bias only, which makes both from en and vcc-good.
- **The pre-driver's load coil L_PD is in the top**, so that predriver, a leaf cell, holds no coil
  block; its damping resistor R_PD is inside predriver.
- **pa_array has R_G in each cell's RF feed and the shunt feedback R_FB**, and **the pre-driver's
  emitter is not bypassed**: the plan's circuit had 30 to 40 dB of gain and mu below 1 (Leybal
  design failures, entries 1 to 3). The split ballast itself is as planned.
- **The output match is low-pass** (series L_S, shunt C_SH) with C_OUT as its DC block, and a
  1 kohm R_BL at rfout keeps |S22| under 1 where the match is purely reactive (entries 2, 4, 5).
- **Each logic pin passes two kit inverters** (sg13g2_inv_1 then sg13g2_inv_2), so the blocks see
  the same sense as the pin.

## Operation and modes

As planned: off (en = 0: reference, OTA and vb off, only leakage), mission (en = 1, tm = 0: bypass
on, every bk on vb whatever en0..en7 say), test (en = 1, tm = 1: bypass off, one cell at a time
on vb, the rest grounded). The loop is held off, vb low, until vcc is good.
