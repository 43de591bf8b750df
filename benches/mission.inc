*==============================================================================
* mission.inc    The driver in mission mode, as the benches drive it
*==============================================================================
* The deck adds what feeds rfin and what loads rfout.
.include ../cells/replica_bias.spice
.include ../cells/leybal.spice
XDUT rfin rfout vcc vddio dvdd en tm strobe en0 en1 en2 en3 en4 en5 en6 en7 win_hi win_lo 0 leybal
* Supplies, each at its value with vramp at 1. Where Newton and gmin stepping miss the operating
* point, ngspice's source stepping raises vramp: vcc, dvdd and the logic high over its first half
* and the IO rail over its second, so the bias's enable in replica_bias is on as the IO rail rises.
* With every rail stepped together, source stepping failed at ss, -20 C, 1.26 V, where gmin
* stepping had failed too. The nodeset bench's cold start sweeps vramp itself.
VRAMP ramp 0 1
BCC  vccs 0 v={vdd}*min(2*v(ramp),1)
RCC  vccs vcc 0.1
BIO  vios 0 v={vddio}*max(2*v(ramp)-1,0)
RIO  vios vddio 0.5
BDV  dvs 0 v={vdd}*min(2*v(ramp),1)
RDV  dvs dvdd 1
BHI  hi 0 v={vdd}*min(2*v(ramp),1)
REN  hi en 200
RTM  tm 0 200
RST  strobe 0 200
RE0  hi en0 200
RE1  hi en1 200
RE2  hi en2 200
RE3  hi en3 200
RE4  hi en4 200
RE5  hi en5 200
RE6  hi en6 200
RE7  hi en7 200
CWH  win_hi 0 5f
CWL  win_lo 0 5f
* Start of the operating point: the typical mission solution, as nodesets (generated; from an
* all-zero start the self-heating HBTs' first Newton steps gave NaN at some corners).
.include start.inc

* 1 nS from every node to ground, over the configuration's 1 pS. From the typical start point the
* operating point at slow_cold, -20 C failed with 1 pS (NaN in the HBTs' self-heating) and
* converged by gmin stepping with 1 nS (op-only copy of rf_6dbm, 3.04 mA a cell).
* 1 nS at 3.3 V is 3.3 nA a node, against the reference's 20 uA branches.
.option rshunt=1e9
