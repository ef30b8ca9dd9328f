Written by `make modes-matrix MATRIX_JOBS=8` (signoff sim of records/modes_matrix.toml at tt, ss_hot, ss_cold and ff_cold, input stage extracted, the other blocks on their schematics), copied from build/matrix/spec/table.md; the decks then set gmin to 1e-11 S, which the decks of this release no longer do.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest current of either switch path through every code change, at most 1.1 Ib, input common-mode 0.05 V | at most 11 | 10.954 | uA | ff_cold | 10.501 | 10.954 | met on the schematic |
| Smaller of the two switch currents at the settled end of every code, input common-mode 0.05 V | at most 1 | 0.00086803 | uA | ff_cold | 0.00048091 | 0.00086803 | met on the schematic |
| Supply current 5 us after each change against the settled value of the new code, input common-mode 0.05 V | at most 2 | 5.4043 | % | ff_cold | 0.00088522 | 5.4043 | missed on the schematic |
| Supply current with dvdd dropped in a single-pair code against normal mode, input common-mode 0.05 V | at most 2 | 0.035172 | % | ss_cold | 0.033693 | 0.035172 | met on the schematic |
| Current of the working pair in a single-pair code inside its window, input common-mode 0.05 V | at least 35 | 40.789 | uA | ss_hot | 40.789 | 41.585 | met on the schematic |
| Current of the starved pair in a single-pair code inside its window, input common-mode 0.05 V | at most 1 | 0.0013491 | uA | ff_cold | 0.00013315 | 0.0013491 | met on the schematic |
| Follower error at the settled end of every code inside its window, input common-mode 0.05 V | at most 12 | 1.162 | mV | ff_cold | 0.46822 | 1.162 | met on the schematic |
| Current out of atest in code 011, pin at 1.5 V, input common-mode 0.05 V | at least 0.9, at most 1.1 | 0.96942 | uA | ss_cold | 0.96942 | 0.97394 | met on the schematic |
| Current out of atest in code 100, pin at 1.5 V (sunk), input common-mode 0.05 V | at least -1.1, at most -0.9 | -1.0062 | uA | ff_cold | -1.0062 | -0.99495 | met on the schematic |
| Largest atest current in every code other than 011 and 100, input common-mode 0.05 V | at most 1 | 0.0041033 | nA | ss_hot | 0.001748 | 0.0041033 | met on the schematic |
| Largest current of the bench's clamp on ibias over the whole deck, start-up included, input common-mode 0.05 V | at most 1 | 0.047551 | nA | ss_hot | 0.029817 | 0.047551 | met on the schematic |
| Largest current of either switch path while dvdd comes up with tm_rst_n high, at most 1.1 Ib, input common-mode 0.05 V | at most 11 | 10.596 | uA | ff_cold | 10.371 | 10.596 | met on the schematic |
| atest current once dvdd is up with tm_rst_n high, against the copies that the register's lines call for, input common-mode 0.05 V | at most 0.1 | 3.5519e-06 | uA | ss_hot | 1.3994e-06 | 3.5519e-06 | met on the schematic |
| Largest current of either switch path through every code change, at most 1.1 Ib, input common-mode VDD/2 | at most 11 | 10.954 | uA | ff_cold | 10.501 | 10.954 | met on the schematic |
| Smaller of the two switch currents at the settled end of every code, input common-mode VDD/2 | at most 1 | 0.0025533 | uA | ss_hot | 0.0017196 | 0.0025533 | met on the schematic |
| Supply current 5 us after each change against the settled value of the new code, input common-mode VDD/2 | at most 2 | 5.3782 | % | ff_cold | 0.0083546 | 5.3782 | missed on the schematic |
| Supply current with dvdd dropped in a single-pair code against normal mode, input common-mode VDD/2 | at most 2 | 0.035975 | % | ss_cold | 0.034117 | 0.035975 | met on the schematic |
| Current of the working pair in a single-pair code inside its window, input common-mode VDD/2 | at least 35 | 38.73 | uA | ss_hot | 38.73 | 39.5 | met on the schematic |
| Current of the starved pair in a single-pair code inside its window, input common-mode VDD/2 | at most 1 | 0.0018567 | uA | ss_hot | 0.00013925 | 0.0018567 | met on the schematic |
| Follower error at the settled end of every code inside its window, input common-mode VDD/2 | at most 12 | 1.0267 | mV | ss_hot | 0.52374 | 1.0267 | met on the schematic |
| Current out of atest in code 011, pin at 1.5 V, input common-mode VDD/2 | at least 0.9, at most 1.1 | 0.96942 | uA | ss_cold | 0.96942 | 0.97394 | met on the schematic |
| Current out of atest in code 100, pin at 1.5 V (sunk), input common-mode VDD/2 | at least -1.1, at most -0.9 | -1.0062 | uA | ff_cold | -1.0062 | -0.99495 | met on the schematic |
| Largest atest current in every code other than 011 and 100, input common-mode VDD/2 | at most 1 | 0.0040399 | nA | ss_hot | 0.0017809 | 0.0040399 | met on the schematic |
| Largest current of the bench's clamp on ibias over the whole deck, start-up included, input common-mode VDD/2 | at most 1 | 0.047536 | nA | ss_hot | 0.029805 | 0.047536 | met on the schematic |
| Largest current of either switch path while dvdd comes up with tm_rst_n high, at most 1.1 Ib, input common-mode VDD/2 | at most 11 | 10.598 | uA | ff_cold | 10.372 | 10.598 | met on the schematic |
| atest current once dvdd is up with tm_rst_n high, against the copies that the register's lines call for, input common-mode VDD/2 | at most 0.1 | 3.4462e-06 | uA | ss_hot | 1.5245e-06 | 3.4462e-06 | met on the schematic |
| Largest current of either switch path through every code change, at most 1.1 Ib, input common-mode VDD-0.05 V | at most 11 | 10.14 | uA | ff_cold | 10.104 | 10.14 | met on the schematic |
| Smaller of the two switch currents at the settled end of every code, input common-mode VDD-0.05 V | at most 1 | 0.002799 | uA | ss_hot | 0.00030239 | 0.002799 | met on the schematic |
| Supply current 5 us after each change against the settled value of the new code, input common-mode VDD-0.05 V | at most 2 | 6.543 | % | ff_cold | 0.012307 | 6.543 | missed on the schematic |
| Supply current with dvdd dropped in a single-pair code against normal mode, input common-mode VDD-0.05 V | at most 2 | 0.034027 | % | ff_cold | 0.025018 | 0.034027 | met on the schematic |
| Current of the working pair in a single-pair code inside its window, input common-mode VDD-0.05 V | at least 35 | 39.748 | uA | ss_cold | 39.748 | 40.154 | met on the schematic |
| Current of the starved pair in a single-pair code inside its window, input common-mode VDD-0.05 V | at most 1 | 0.00015432 | uA | ff_cold | 0.0001056 | 0.00015432 | met on the schematic |
| Follower error at the settled end of every code inside its window, input common-mode VDD-0.05 V | at most 12 | 0.88667 | mV | ff_cold | 0.030826 | 0.88667 | met on the schematic |
| Current out of atest in code 011, pin at 1.5 V, input common-mode VDD-0.05 V | at least 0.9, at most 1.1 | 0.96942 | uA | ss_cold | 0.96942 | 0.97394 | met on the schematic |
| Current out of atest in code 100, pin at 1.5 V (sunk), input common-mode VDD-0.05 V | at least -1.1, at most -0.9 | -1.0062 | uA | ff_cold | -1.0062 | -0.99495 | met on the schematic |
| Largest atest current in every code other than 011 and 100, input common-mode VDD-0.05 V | at most 1 | 0.0040869 | nA | ss_hot | 0.0017352 | 0.0040869 | met on the schematic |
| Largest current of the bench's clamp on ibias over the whole deck, start-up included, input common-mode VDD-0.05 V | at most 1 | 0.047499 | nA | ss_hot | 0.029767 | 0.047499 | met on the schematic |
| Largest current of either switch path while dvdd comes up with tm_rst_n high, at most 1.1 Ib, input common-mode VDD-0.05 V | at most 11 | 9.6525 | uA | ss_hot | 9.6358 | 9.6525 | met on the schematic |
| atest current once dvdd is up with tm_rst_n high, against the copies that the register's lines call for, input common-mode VDD-0.05 V | at most 0.1 | 3.1601e-06 | uA | ss_hot | 1.7497e-06 | 3.1601e-06 | met on the schematic |
