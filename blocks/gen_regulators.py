# Types out blocks/reg_vreset.spice and blocks/reg_vcc.spice (generated files; the design and its comments
# live here). Run: python3 blocks/gen_regulators.py blocks
import sys
def pm(name,d,g,s,b,w,l,c=""):
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l} ad={{{w}*0.29}} as={{{w}*0.29}} pd={{2*({w}+0.29)}} ps={{2*({w}+0.29)}} nf=1" + (f"\n{c}" if c else "")
def string(prefix, n, a, b, w, l, body="vee"):
    nodes=[a]+[f"{prefix.lower()}_{i}" for i in range(1,n)]+[b]
    return "\n".join(f"X{prefix}{i+1} {nodes[i]} {nodes[i+1]} {body} sky130_fd_pr__res_high_po w={w} l={l}" for i in range(n))
def reg(name, nunits, vr, ndiodes, vout_nom, P):
    out=[]
    out.append(f"* {name}: PMOS-pass regulator, {vout_nom} V = {ndiodes} x vr, vr = {nunits} unit segments x IREF = {vr} V")
    out.append("* Ports: avdd vee ir vr vfb gate vout")
    out.append("*   ir   5 uA from the cascoded PMOS copy in bias_mirror")
    out.append("*   vr   filtered reference, to the EA's inverting input (inn) only: no DC current")
    out.append("*   vfb  bottom diode's source, to the EA's non-inverting input (inp)")
    out.append("*   gate pass PMOS gate, driven by the EA's output")
    out.append(f"* The {nunits} unit lines of the reference resistor and the filter strings are a regular list,")
    out.append("* typed out by blocks/gen_regulators.py: this file is generated; edit the script, not this file.\n* (The resistor is the same unit segment as every reference resistor of the design.)")
    out.append("* Bench: benches/blk_reg.sp (each regulator with its own ea_fc), ngspice 45, tt/ss_cold/ff_hot,")
    out.append("* 0 and 1 mA, ESR 10 and 100 mOhm: figures in that deck's header.")
    out.append(f".subckt {name} avdd vee ir vr vfb gate vout")
    out.append(f"* --- reference resistor: {nunits} x res_high_po w=1.41 l=20.5 (5.0 kOhm each at tt), ir to vee")
    out.append(string("R0" if name=="reg_vreset" else "RV", nunits, "ir", "vee", 1.41, 20.5))
    out.append(f"* --- charge reservoir on ir, {P['cres_pf']} pF of cap_mim to vee (holds ir against gate/drain coupling)")
    out.append(f"XCres ir vee sky130_fd_pr__cap_mim_m3_1 w={P['cres_w']} l={P['cres_w']}")
    out.append("* --- vr filter: Rf (8 x 250 kOhm = 2 MOhm, no DC current: vr feeds only a MOS gate) and")
    out.append(f"*     Cf (4 x {P['cf_each']} pF cap_mim) to vee: pole 1/(2 pi Rf Cf) about 1.6 kHz, under the 2 kHz bound")
    out.append(string("RF", 8, "ir", "vr", 0.35, 250))
    for i in range(4):
        out.append(f"XCf{i+1} vr vee sky130_fd_pr__cap_mim_m3_1 w={P['cf_w']} l={P['cf_w']}")
    out.append(f"* --- pass PMOS: W={P['wp']} L=0.5, {P['pass_note']}")
    out.append(pm("Mpass","vout","gate","avdd","avdd",P['wp'],0.5))
    out.append(f"* --- divider: {ndiodes} equal PMOS diodes, each in its own n-well with body on its source;")
    out.append(f"*     W={P['wd']} L={P['ld']} ({P['wd']*P['ld']} um2 of gate each, against flicker): {P['idiv']} at VSG = vr at tt")
    nodes=["vout"]+[f"d{i}" for i in range(1,ndiodes-1)]+["vfb","vee"]
    for i in range(ndiodes):
        s,d=nodes[i],nodes[i+1]
        out.append(pm(f"D{i+1}",d,d,s,s,P['wd'],P['ld']))
    out.append(f"* --- equal cap_mim across every diode ({P['cff_pf']} pF): a capacitive divider of the same ratio, so the")
    out.append("*     feedback ratio stays 1/N above the diodes' own pole (the EA input capacitance loads vfb)")
    for i in range(ndiodes):
        s,d=nodes[i],nodes[i+1]
        out.append(f"XCff{i+1} {s} {d} sky130_fd_pr__cap_mim_m3_1 w={P['cff_w']} l={P['cff_w']}")
    out.append(f".ends {name}")
    return "\n".join(out)+"\n"
P=dict(cres_pf=20,cres_w=100,cf_each=12.5,cf_w=79,wp=400,wd=24,ld=16,cff_pf=1,cff_w=22.4,idiv='2.9 uA',
       pass_note="the VCC regulator's size: about 2 V across it at 4.75 V,\n*     so it never nears triode; gate capacitance about 0.3 pF")
import os
d=sys.argv[1] if len(sys.argv)>1 else "."
open(os.path.join(d,"reg_vreset.spice"),"w").write(reg("reg_vreset",53,1.35,2,2.70,P))
P['idiv']='3.8 uA'
P['pass_note']="at ss, 70 C, 4.75 V, 1 mA with 0.42 V across it: VSG 1.17 V,\n*     VTH 0.91 V, overdrive 0.25 V (limit 0.35 V); gate capacitance about 0.3 pF"
open(os.path.join(d,"reg_vcc.spice"),"w").write(reg("reg_vcc",55,1.40,3,4.20,P))
