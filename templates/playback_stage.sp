* stage {{K}} of the {{EDGE}} playback ({{COUPLING}} coupling): cell node {{NODE}}, switch {{SWITCH}} ({{TYPE}}), path {{PATH}}
* C du/dt = i_in - beta*(u-VT)^2 (Kurnaz eq. 1), u(0) = VT held by a 1 Tohm leak
C{{ID}} {{ID}}_u 0 {{C}}
V{{ID}}_vt {{ID}}_vt 0 {{VT}}
R{{ID}}_hold {{ID}}_u {{ID}}_vt 1e12
* i_in: {{DRIVE_NOTE}}
B{{ID}}_in 0 {{ID}}_u I = {{DRIVE}}
* the device current beta*(u-VT)^2 of eq. 1, zero below VT
B{{ID}}_dev {{ID}}_u 0 I = {{BETA}} * max(v({{ID}}_u) - {{VT}}, 0) * max(v({{ID}}_u) - {{VT}}, 0)
* stage output voltage: the fraction i/I of eq. 10 mapped to the swing ({{EDGE_STAGE}})
B{{ID}}_out {{ID}}_y 0 V = {{OUT}}
