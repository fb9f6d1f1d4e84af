cd copy && signoff run signoff/sikquad.toml --only =spec --out faults/start_kick_grounded/run -j 4
