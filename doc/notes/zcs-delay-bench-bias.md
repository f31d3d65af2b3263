# zcs_delay: the first fired period ran on a bias still settling

**Seen.** zcs_delay_slow read 7.06 ns at slow, Voc 0.1 V, against its 7 ns
(CI run of the revision with the core's estimated wire loads removed,
schematic). The worst period was the first fired one, at 14 us: 7.06 ns,
then 5.79, 5.33, 5.15 and 5.05 to 5.10 ns in every later period (the same
run read back period by period).

**Cause.** The bench raised MEN at time zero and FIRE at 12 us. At slow,
iref's IBZ gate (`xcore.ibz`) was 0.416 V at 14 us, 0.423 V at 16 us and
0.4265 V at 20 us against 0.4271 V from 30 us on (scratch rerun of the same
deck saving that node): zcs's bias was 2.5 % short in the first period. In
the IP, MEN rises at the start of the 128 us pause, so no fired period runs
on a bias younger than 128 us.

**Fix.** FIRE now rises at 24 us (`benches/zcs_delay.sp`), and the board
(`benches/stage.inc`) holds the generator at Voc/2 until FIRE rises, so Cin
still sits at Voc/2 then (the old preset formula gave a negative start
voltage for FIRE later than 15 us). The scratch rerun with FIRE at 30 us read
4.99 ns in the first period and 5.10 ns at worst over 21 periods at slow,
Voc 0.1 V (schematic).
