// ---------------------------------------------------------------------------
// error.rs               One error type that names what failed
// ---------------------------------------------------------------------------

use std::fmt;
use std::path::Path;

/// fault kind for callers
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ErrorKind {
    /// cell absent from its library
    MissingCell,
    Other,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub kind: ErrorKind,
    pub message: String,
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn new(message: impl Into<String>) -> Error {
        Error::of_kind(ErrorKind::Other, message)
    }

    pub fn of_kind(kind: ErrorKind, message: impl Into<String>) -> Error {
        Error { kind, message: message.into() }
    }

    pub fn context(self, what: impl fmt::Display) -> Error {
        Error { kind: self.kind, message: format!("{what}: {}", self.message) }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.message)
    }
}

impl std::error::Error for Error {}

/// I/O errors naming their path
pub trait IoPath<T> {
    fn at(self, path: &Path) -> Result<T>;
}

impl<T> IoPath<T> for std::io::Result<T> {
    fn at(self, path: &Path) -> Result<T> {
        self.map_err(|error| Error::new(format!("{}: {error}", path.display())))
    }
}

/// early return with an error
#[macro_export]
macro_rules! fail {
    ($($arg:tt)*) => { return Err($crate::error::Error::new(format!($($arg)*))) };
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kind_survives_context() {
        assert_eq!(Error::new("a.lib: bad").kind, ErrorKind::Other);
        let missing = Error::of_kind(ErrorKind::MissingCell, "a.spice: no cell x").context("cell x");
        assert_eq!((missing.kind, missing.message.as_str()), (ErrorKind::MissingCell, "cell x: a.spice: no cell x"));
        let from_io = Err::<(), _>(std::io::Error::new(std::io::ErrorKind::NotFound, "absent")).at(Path::new("a.lib"));
        let from_io = from_io.unwrap_err();
        assert_eq!((from_io.kind, from_io.message.as_str()), (ErrorKind::Other, "a.lib: absent"));
    }
}
