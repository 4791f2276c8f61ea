pub mod device;
pub mod generate;
pub mod lefout;
pub mod profile;
pub mod route;
pub mod search;
pub mod topology;
