* corner header for the model alone
.param vdd=3.3
