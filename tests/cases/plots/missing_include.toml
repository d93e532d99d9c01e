include = "tests/cases/plots/nowhere.toml"
