* modulator harness: the fixture with en raised once at t_en and a static test select
* the deck sets t_en, tsel1, tsel0 and drives vip and vin around cm
.include $ROOT/benches/fixture.sp

Ven en 0 pwl(0 0 {t_en} 0 {t_en+5n} {dvdd})
Vtsel1 tsel1 0 pwl(0 0 {t_ramp} {tsel1*dvdd})
Vtsel0 tsel0 0 pwl(0 0 {t_ramp} {tsel0*dvdd})
