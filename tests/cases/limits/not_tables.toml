# spec is a key here, not an array of tables
spec = "iv_error"
