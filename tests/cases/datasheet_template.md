# datasheet generator test

{{electrical}}

{{left_out}}

{{corners gain bandwidth}}

{{draws gain_mismatch}}

Macro {{macro_area}} um^2.

{{area}}

{{taps}}

{{drift drift_residual_cold drift_residual_hot}}

{{sweep}}

{{runs}}
