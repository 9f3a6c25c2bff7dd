# fb_chain.awk - the divider's output chain for the loop bench's behavioural divider (run (a) of
# benches/loop.sh): reads the cells, finds in subckt div the gate that drives its fb port (8th
# port) and the inverters in front of that gate's first input, and prints them as subckt
# osc_fit_out (in out vdd vss) with the gate's other inputs low and their wire loads, then
# "* inversions N". Exits 1 when no gate drives fb.
function lastplain(   i) { for (i = NF; i > 1; i--) if ($i !~ /=/) return i; return 0 }
/^\.subckt div / { inside = 1; fbp = $10; vddp = $11; vssp = $12; next }
inside && /^\.ends/ { inside = 0; next }
inside && /^X/ {
  m = lastplain(); if (m < 4 || $m ~ /^sg13_/) next
  n++; line[n] = $0; model[n] = $m; nn[n] = m - 2
  for (i = 2; i < m; i++) node[n, i - 1] = $i
  drv[$(m - 3)] = n        # output: the node before vdd vss
  next }
inside && /^C/ { cn++; cline[cn] = $0; cnode[cn] = $2; next }
END {
  if (!(fbp in drv)) { print "no gate drives " fbp > "/dev/stderr"; exit 1 }
  d = drv[fbp]; k = 1; ch[1] = d; x = node[d, 1]
  while ((x in drv) && model[drv[x]] ~ /inv/ && k < 8) { ch[++k] = drv[x]; x = node[drv[x], 1] }
  start = x
  ren[start] = "in"; ren[fbp] = "out"; ren[vddp] = "vdd"; ren[vssp] = "vss"
  for (i = 2; i <= nn[d] - 3; i++) ren[node[d, i]] = "vss"
  print ".subckt osc_fit_out in out vdd vss"
  for (j = k; j >= 1; j--) {
    c = ch[j]; split(line[c], f, " "); s = f[1]
    for (i = 1; i <= nn[c]; i++) { v = node[c, i]; s = s " " ((v in ren) ? ren[v] : v); used[v] = 1 }
    for (i = nn[c] + 2; i <= length(f); i++) s = s " " f[i]
    print s }
  for (j = 1; j <= cn; j++) if ((cnode[j] in used) && !((cnode[j] in ren) && ren[cnode[j]] == "vss")) { split(cline[j], f, " ")
    print f[1], (cnode[j] in ren ? ren[cnode[j]] : cnode[j]), (f[3] in ren ? ren[f[3]] : f[3]), f[4] }
  print ".ends osc_fit_out"
  print "* inversions " k }
