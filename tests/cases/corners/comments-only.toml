# ugard: a corners file with no corner.

