* lentune macro: pump, trim bank, limiter, power good, output capacitor

.subckt lentune RF VOUT VLOAD PG VREF TRIM3 TRIM2 TRIM1 TRIM0 VSS
xrect RF VOUT VPLATE VSS lentune_rect
xbank RF VOUT VPLATE TRIM3 TRIM2 TRIM1 TRIM0 VSS lentune_bank
xlim VOUT VSS lentune_limiter
xpg VOUT VREF PG VLOAD VSS lentune_pgood
xcout VOUT VSS lentune_cout
.ends lentune
