# Step bench case 1: a parameter expression inside a B source

Seen: the first code-change run of the step bench (`signoff sim signoff/guepard.toml step
--corner typical --schematic --at case=1`) read -221 %. Its operating point had OUT at 9.6 V
and the IP sinking 0.98 A before any short was applied.

Cause: the overload source was written `Bsh out mid I = v(out,mid)*v(gsh)*{1-case}`, to
switch the ordinary overloads off in case 1. ngspice replaces `{1-case}` with the text
`1 - (1)` and does not bracket it, so the expression became `v(out,mid)*v(gsh)*1 - 1`, a
constant 1 A into OUT (seen with `listing expand` on a three-line deck).

Fix: the factor is written `(1-{case})`. The same run then held the source at 20.43 mA before
the first code step. A brace expression inside a B source is always put in parentheses in
the benches.
