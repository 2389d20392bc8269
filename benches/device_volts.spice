* Largest |Vgs|, |Vgd| and |Vds| of the g5v0d10v5 power devices over a run, against their 5.0 V gate and
* 10.5 V drain ratings. The including deck sets volt_boards (a list, such as ( xa xb )), volt_from (the
* window's start, a parameter) and, to take the pump switches too, volt_pump, and saves for each board:
*   v(B.pvdd) v(B.vneg) v(B.outl) v(B.outr) v(B.xchip.xleft.pg) v(B.xchip.xleft.ng) v(B.xchip.xright.pg)
*   v(B.xchip.xright.ng)
* and with volt_pump:
*   v(B.pvddp) v(B.gndp) v(B.vnegp) v(B.cfp) v(B.cfn) v(B.xchip.xpump.g1a) ... g1c, g2, g3a ... g3c, g4
* Each figure is the worst over the boards, both channels and every segment of a switch, and the gate and
* drain figures of the stage and of the pump are the worst of their devices.

.csparam volt_start={volt_from}

.control

* OUTPUT DEVICES
* PMOS: source pvdd, drain out, gate pg. NMOS: source vneg, drain out, gate ng.
foreach name p_vgs p_vgd p_vds n_vgs n_vgd n_vds
  let {$name} = 0
end
set volt_sides = ( left right )
set volt_outs = ( outl outr )
foreach board $volt_boards
  let index = 1
  while index <= 2
    set side = $volt_sides[$&index]
    set out = $volt_outs[$&index]
    let pg = v({$board}.xchip.x{$side}.pg)
    let ng = v({$board}.xchip.x{$side}.ng)
    let drain = v({$board}.{$out})
    let source_p = v({$board}.pvdd)
    let source_n = v({$board}.vneg)
    let across = abs(pg - source_p)
    meas tran peak max across from=$&volt_start
    let p_vgs = max(p_vgs, peak)
    let across = abs(pg - drain)
    meas tran peak max across from=$&volt_start
    let p_vgd = max(p_vgd, peak)
    let across = abs(drain - source_p)
    meas tran peak max across from=$&volt_start
    let p_vds = max(p_vds, peak)
    let across = abs(ng - source_n)
    meas tran peak max across from=$&volt_start
    let n_vgs = max(n_vgs, peak)
    let across = abs(ng - drain)
    meas tran peak max across from=$&volt_start
    let n_vgd = max(n_vgd, peak)
    let across = abs(drain - source_n)
    meas tran peak max across from=$&volt_start
    let n_vds = max(n_vds, peak)
    let index = index + 1
  end
end
echo "p_vgs_v = $&p_vgs"
echo "p_vgd_v = $&p_vgd"
echo "p_vds_v = $&p_vds"
echo "n_vgs_v = $&n_vgs"
echo "n_vgd_v = $&n_vgd"
echo "n_vds_v = $&n_vds"
let stage_gate_v = max(max(p_vgs, p_vgd), max(n_vgs, n_vgd))
let stage_drain_v = max(p_vds, n_vds)
echo "stage_gate_v = $&stage_gate_v"
echo "stage_drain_v = $&stage_drain_v"

* PUMP SWITCHES
* S1 pvddp to cfp (PMOS), S2 gndp to cfn, S3 gndp to cfp, S4 vnegp to cfn, each segment on its own gate.
if $?volt_pump
  foreach name s1_vgs s1_vgd s1_vds s2_vgs s2_vgd s2_vds s3_vgs s3_vgd s3_vds s4_vgs s4_vgd s4_vds
    let {$name} = 0
  end
  set volt_gates = ( g1a g1b g1c g2 g3a g3b g3c g4 )
  set volt_switches = ( s1 s1 s1 s2 s3 s3 s3 s4 )
  set volt_sources = ( pvddp pvddp pvddp gndp gndp gndp gndp vnegp )
  set volt_drains = ( cfp cfp cfp cfn cfp cfp cfp cfn )
  foreach board $volt_boards
    let index = 1
    while index <= 8
      set gate = $volt_gates[$&index]
      set name = $volt_switches[$&index]
      set source = $volt_sources[$&index]
      set drain = $volt_drains[$&index]
      let gate_v = v({$board}.xchip.xpump.{$gate})
      let source_v = v({$board}.{$source})
      let drain_v = v({$board}.{$drain})
      let across = abs(gate_v - source_v)
      meas tran peak max across from=$&volt_start
      let {$name}_vgs = max({$name}_vgs, peak)
      let across = abs(gate_v - drain_v)
      meas tran peak max across from=$&volt_start
      let {$name}_vgd = max({$name}_vgd, peak)
      let across = abs(drain_v - source_v)
      meas tran peak max across from=$&volt_start
      let {$name}_vds = max({$name}_vds, peak)
      let index = index + 1
    end
  end
  echo "s1_vgs_v = $&s1_vgs"
  echo "s1_vgd_v = $&s1_vgd"
  echo "s1_vds_v = $&s1_vds"
  echo "s2_vgs_v = $&s2_vgs"
  echo "s2_vgd_v = $&s2_vgd"
  echo "s2_vds_v = $&s2_vds"
  echo "s3_vgs_v = $&s3_vgs"
  echo "s3_vgd_v = $&s3_vgd"
  echo "s3_vds_v = $&s3_vds"
  echo "s4_vgs_v = $&s4_vgs"
  echo "s4_vgd_v = $&s4_vgd"
  echo "s4_vds_v = $&s4_vds"
  let pump_gate_v = max(max(max(s1_vgs, s1_vgd), max(s2_vgs, s2_vgd)), max(max(s3_vgs, s3_vgd), max(s4_vgs, s4_vgd)))
  let pump_drain_v = max(max(s1_vds, s2_vds), max(s3_vds, s4_vds))
  echo "pump_gate_v = $&pump_gate_v"
  echo "pump_drain_v = $&pump_drain_v"
end
.endc
