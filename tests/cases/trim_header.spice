* trim stand-in supplies
.param vdd=1.5 dvdd=1.25 vcm=1.2 ibias=100e-6
