* Header for the model's load fit test: the supply alone
.param vdd=1.8
