# datasheet generator test

{{electrical}}

{{left_out}}

{{corners gain bandwidth}}

{{draws gain_mismatch}}

Overhead {{overhead}}, total {{area_total}} um^2.

{{area}}

{{sweep}}

{{runs}}
