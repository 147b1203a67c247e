# Both rings closed and on their nets
expect = "pass"
