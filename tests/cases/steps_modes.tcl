set fine 20e-12
set pace_step 20e-12
set plateau_step 100e-12
set settings {
    shortest {select 1m maximum_step 100p}
    longest {select 1e15 maximum_step 2n}
}
