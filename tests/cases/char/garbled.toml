# characteriser test: a configuration that is no TOML
name = "garbled
