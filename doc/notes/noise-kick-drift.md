# noise: the kicks' phase shifts moved with their fit windows

- What failed: the shift that a kick left changed by 10 to 20 % when the fit windows around it moved by half a cycle, and a doubled kick read 2.23 times the single one.
- Run: the noise bench's kick transient at tt (band 13, 0.9 V) as scratch, started from .ic v(outp)=1.0 v(outn)=0.8, its rising crossings against one straight line.
- Cause: the slow nodes (varactor gates, bank switch nodes) were still settling through their resistors while the kicks came. The crossings wandered by 30 ps over the first 25 ns, far more than a kick's 0.3 ps step, and no local fit takes that out.
- Fix: the kick transient starts as the loop bench's oscillator runs do (doc/notes/loop-osc-rest-hold.md): a kick from the operating point and the slow nodes held at rest for the first 12 ns. The first charge kick comes at 13.5 ns.
- Run that shows the fix: the same deck, the crossings' residual is flat between the kicks, and the outp and outn shifts agree within 2 % over the same window changes.
