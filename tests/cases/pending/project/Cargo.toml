# ---------------------------------------------------------------------------
# Cargo.toml             Marks this folder as a project root
# ---------------------------------------------------------------------------

[package]
name = "pending-case"
version = "0.1.0"
edition = "2021"
