* ---- sample {{K}}: one draw of the array and the divider pair, code 255 then code 0
setseed {{SEED}}
reset
destroy all
op
{{READ}}
{{DEVLETS}}
echo "@ sample {{K}} {{SEED}}"
print ioa ina ilp iln iodp iodn iag vdp vdn its vdd ucas
{{DEVPRINT}}
* code 0: every unary unit to OUTN, every bit to DN (the same draw: no reset)
{{TOCODE0}}
destroy all
op
{{READ}}
{{DEVLETS}}
echo "@ code0 {{K}} {{SEED}}"
print ioa ina ilp iln iodp iodn iag vdp vdn its vdd ucas
{{DEVPRINT}}
