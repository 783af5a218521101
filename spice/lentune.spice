* lentune macro: pump, trim bank, limiter, power good, output capacitor

.subckt lentune RF VOUT VLOAD PG VREF TRIM3 TRIM2 TRIM1 TRIM0 VSS
xrect RF VOUT VPLATE VSS lentune_rect
xdrv VOUT READY TRIM3 TRIM2 TRIM1 TRIM0 G3 G2 G1 G0 VSS lentune_trimdrv
xbank RF VOUT VPLATE G3 G2 G1 G0 VSS lentune_bank
xlim VOUT VSS lentune_limiter
xpg VOUT VREF PG VLOAD VSS READY lentune_power_good
xcout VOUT VSS lentune_cout
.ends lentune

* power good: the lock-out from VOUT alone, the comparator and the load switch
.subckt lentune_power_good VOUT VREF PG VLOAD VSS READY
xlock VOUT READY LOCK HOLD VSS lentune_lockout
xcmp VOUT VREF PG VLOAD VSS READY LOCK HOLD lentune_pgood
.ends lentune_power_good
